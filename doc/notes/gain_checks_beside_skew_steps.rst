Gain checks beside the coarse skew steps
========================================

Seen in the sequencer's testbench (``tests/rtl/tb_seq.sv``, behavioural ring) when the 16- and
8-code skew steps were first run beside the gain calibration.

At the channel 15.25 (companion 15 + 255/1024) stage 0 ended its search at trim 20 against a
null at 29 in 8 of 20 cold starts, and failed its check. Its 8-code step, taken 13 codes below
the null, found no difference between injected and skipped visits. That step tallied while the
gain calibration ran its two checks, which hold the gain 6.25 % below and above its result. A
visit then lands up to 27 ps from where the loop holds it, by its residue, which buries the
step's kick of about 11 ps. The same overlap leant the gain on the steps' mean kicks, 2 % off
in ``tb_dtc_cal``.

The gain calibration now holds its last 32 updates and both checks until the coarse steps are
done (``hold`` from the skew calibration's ``coarse``), and the steps' result keeps injecting
meanwhile. No stage of the 20 cold starts at 15.25 fails its check since, and the gain ends
within 0.1 % with the steps beside it.
