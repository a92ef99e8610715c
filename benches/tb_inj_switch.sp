inj_switch windows and disabled edges at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/inj_switch.spice
.temp 27

vdd vdd 0 1.8
vr vr 0 1.5

* trigger through a line-output sized gate
vt ts 0 pulse(0 1.5 1n 100p 100p 1.9n 4n)
xt ts 0 0 vr vr trig sky130_fd_sc_hd__buf_2
ctrig trig 0 4f

* enables: both high, then WIN low, then INJ_EN low
vw ws 0 pwl(0n 1.8 4.5n 1.8 4.55n 0 8.5n 0 8.55n 1.8)
xw ws 0 0 vdd vdd win sky130_fd_sc_hd__buf_2
vi is 0 pwl(0n 1.8 8.5n 1.8 8.55n 0)
xi is 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2

* ring node stand-in held at mid level by a stage-like impedance
vmid mid 0 0.75
rnode mid node 500
cnode node 0 580f

x1 vr 0 trig win inj_en node inj_switch

.tran 1p 12n 0 2p

.control
set num_threads=1
* a failed measure keeps the value set here
let fire = -1
let down = -1
let up = -1
let gap = -1
let gdn_off = -1
let gup_off = -1
let node_hi = -1
let node_lo = -1
run
meas tran fire trig v(trig) val=0.75 rise=1 targ v(x1.gdn) val=0.75 rise=1
meas tran down trig v(x1.gdn) val=0.75 rise=1 targ v(x1.gdn) val=0.75 fall=1
meas tran up trig v(x1.gup) val=0.75 fall=1 targ v(x1.gup) val=0.75 rise=1
meas tran gap trig v(x1.gdn) val=0.75 fall=1 targ v(x1.gup) val=0.75 fall=1
meas tran gdn_off max v(x1.gdn) from=4.5n to=12n
meas tran gup_off min v(x1.gup) from=4.5n to=12n
meas tran node_hi max v(node) from=4.5n to=12n
meas tran node_lo min v(node) from=4.5n to=12n
let fire_ps = fire * 1e12
let down_ps = down * 1e12
let up_ps = up * 1e12
let gap_ps = gap * 1e12
let gate_mv = max(gdn_off, 1.5 - gup_off) * 1e3
let node_mv = max(node_hi - 0.75, 0.75 - node_lo) * 1e3
echo "inj_fire_ps = $&fire_ps"
echo "inj_pulldown_ps = $&down_ps"
echo "inj_pullup_ps = $&up_ps"
echo "inj_gap_ps = $&gap_ps"
echo "inj_disabled_gate_mv = $&gate_mv"
echo "inj_disabled_node_mv = $&node_mv"
if fire lt 0 or down lt 0 or up lt 0 or gdn_off lt 0 or down_ps lt 60 or down_ps gt 250 or up_ps lt 60 or up_ps gt 250 or gate_mv gt 100 or node_mv gt 5
  echo "inj_switch check failed"
  quit 1
end
quit 0
.endc
.end
