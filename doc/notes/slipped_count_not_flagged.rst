Slipped count not flagged as a loss of lock
===========================================

Found by the logic bench (``benches/logic.py``, case ``lock_loss_beyond_hold_and_recovery``):
with the ring pulled 1 % off, beyond the injection's hold range, the logic acquired again and
returned to injection, but the sticky loss bit of register 0x0c was never set.

The loop's count slips before the lock detector's two failing windows are complete. The
sequencer then restarts acquisition, which stops tracking, and ``casinj_lock`` clears
``locked`` on the stopped tracking without a ``lost`` pulse, since a restart that the host asks
for is no loss.

The sequencer now raises ``count_lost`` for one cycle when a count slips after lock was
reported (in running, or in locking with lock flagged), and the register sets its sticky bit on
it as on the lock detector's loss. A word write or a mode change still sets no loss.
