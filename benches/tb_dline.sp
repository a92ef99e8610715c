dline trim and dither steps at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/dline.spice
.include build/xschem/inj_switch.spice
.include build/xschem/bbpd.spice
.temp 27

vdd vdd 0 1.8
vr vr 0 1.5
vnode node 0 0.75

* dtc output stand-in
vin ins 0 pulse(0 1.5 1n 100p 100p 1.9n 4n)
xin ins 0 0 vr vr in sky130_fd_sc_hd__buf_2

x1 vr 0 in out outd c5 c4 c3 c2 c1 c0 d2 d1 d0 dline

* loads: switch and detector of the path, with wire estimates
xsw vr 0 out 0 0 node inj_switch
xdet vr 0 outd node 0 q qb bbpd
cout out 0 4f
coutd outd 0 4f

* one edge a setting, code/dither: 0/4, 0/4, 31/4, 32/4, 63/4, 32/0, 32/7 (the first settles)
vc0 cs0 0 pwl(0n 0 3.3n 0 3.35n 0 7.3n 0 7.35n 1.8 11.3n 1.8 11.35n 0 15.3n 0 15.35n 1.8 19.3n 1.8 19.35n 0 23.3n 0 23.35n 0)
xc0 cs0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
vc1 cs1 0 pwl(0n 0 3.3n 0 3.35n 0 7.3n 0 7.35n 1.8 11.3n 1.8 11.35n 0 15.3n 0 15.35n 1.8 19.3n 1.8 19.35n 0 23.3n 0 23.35n 0)
xc1 cs1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
vc2 cs2 0 pwl(0n 0 3.3n 0 3.35n 0 7.3n 0 7.35n 1.8 11.3n 1.8 11.35n 0 15.3n 0 15.35n 1.8 19.3n 1.8 19.35n 0 23.3n 0 23.35n 0)
xc2 cs2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
vc3 cs3 0 pwl(0n 0 3.3n 0 3.35n 0 7.3n 0 7.35n 1.8 11.3n 1.8 11.35n 0 15.3n 0 15.35n 1.8 19.3n 1.8 19.35n 0 23.3n 0 23.35n 0)
xc3 cs3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
vc4 cs4 0 pwl(0n 0 3.3n 0 3.35n 0 7.3n 0 7.35n 1.8 11.3n 1.8 11.35n 0 15.3n 0 15.35n 1.8 19.3n 1.8 19.35n 0 23.3n 0 23.35n 0)
xc4 cs4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
vc5 cs5 0 pwl(0n 0 3.3n 0 3.35n 0 7.3n 0 7.35n 0 11.3n 0 11.35n 1.8 15.3n 1.8 15.35n 1.8 19.3n 1.8 19.35n 1.8 23.3n 1.8 23.35n 1.8)
xc5 cs5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
vd0 ds0 0 pwl(0n 0 3.3n 0 3.35n 0 7.3n 0 7.35n 0 11.3n 0 11.35n 0 15.3n 0 15.35n 0 19.3n 0 19.35n 0 23.3n 0 23.35n 1.8)
xd0 ds0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
vd1 ds1 0 pwl(0n 0 3.3n 0 3.35n 0 7.3n 0 7.35n 0 11.3n 0 11.35n 0 15.3n 0 15.35n 0 19.3n 0 19.35n 0 23.3n 0 23.35n 1.8)
xd1 ds1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
vd2 ds2 0 pwl(0n 1.8 3.3n 1.8 3.35n 1.8 7.3n 1.8 7.35n 1.8 11.3n 1.8 11.35n 1.8 15.3n 1.8 15.35n 1.8 19.3n 1.8 19.35n 0 23.3n 0 23.35n 1.8)
xd2 ds2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2

.tran 1p 28n 0 2p

.control
set num_threads=1
* a failed measure keeps the value set here
let d0 = -1
let d31 = -1
let d32 = -1
let d63 = -1
let e0 = -1
let e32 = -1
let e63 = -1
let f0 = -1
let f7 = -1
let g0 = -1
let g7 = -1
let pw = -1
let tr = -1
let tf = -1
run
meas tran d0 trig v(in) val=0.75 rise=2 targ v(out) val=0.75 rise=2
meas tran d31 trig v(in) val=0.75 rise=3 targ v(out) val=0.75 rise=3
meas tran d32 trig v(in) val=0.75 rise=4 targ v(out) val=0.75 rise=4
meas tran d63 trig v(in) val=0.75 rise=5 targ v(out) val=0.75 rise=5
meas tran e0 trig v(in) val=0.75 rise=2 targ v(outd) val=0.75 rise=2
meas tran e32 trig v(in) val=0.75 rise=4 targ v(outd) val=0.75 rise=4
meas tran e63 trig v(in) val=0.75 rise=5 targ v(outd) val=0.75 rise=5
meas tran f0 trig v(in) val=0.75 rise=6 targ v(outd) val=0.75 rise=6
meas tran f7 trig v(in) val=0.75 rise=7 targ v(outd) val=0.75 rise=7
meas tran g0 trig v(in) val=0.75 rise=6 targ v(out) val=0.75 rise=6
meas tran g7 trig v(in) val=0.75 rise=7 targ v(out) val=0.75 rise=7
meas tran tr trig v(out) val=0.3 rise=4 targ v(out) val=1.2 rise=4
meas tran tf trig v(out) val=1.2 fall=4 targ v(out) val=0.3 fall=4
meas tran pw trig v(outd) val=0.75 rise=4 targ v(outd) val=0.75 fall=4
let t0 = d0 * 1e12
let t31 = d31 * 1e12
let t32 = d32 * 1e12
let t63 = d63 * 1e12
let range = (d63 - d0) * 1e12
let lsb = range / 63
let step = (d32 - d31) * 1e12
let split = (e32 - d32) * 1e12
let outd_move = (e63 - e0) * 1e12
let dither = (f7 - f0) * 1e12 / 7
let out_move = (g7 - g0) * 1e12
let pulse = pw * 1e12
let rise = tr * 1e12
let fall = tf * 1e12
let bad = 0
if d0 lt 0 or d31 lt 0 or d32 lt 0 or d63 lt 0 or e0 lt 0 or e32 lt 0 or e63 lt 0 or f0 lt 0 or f7 lt 0 or g0 lt 0 or g7 lt 0 or pw lt 0 or tr lt 0 or tf lt 0
  let bad = 1
end
echo "dline_delay_trim0_ps = $&t0"
echo "dline_delay_trim31_ps = $&t31"
echo "dline_delay_trim32_ps = $&t32"
echo "dline_delay_trim63_ps = $&t63"
echo "dline_range_ps = $&range"
echo "dline_lsb_ps = $&lsb"
echo "dline_step_31_32_ps = $&step"
echo "dline_outd_minus_out_ps = $&split"
echo "dline_outd_move_trim_ps = $&outd_move"
echo "dline_dither_lsb_ps = $&dither"
echo "dline_out_move_dither_ps = $&out_move"
echo "dline_outd_pulse_ps = $&pulse"
echo "dline_out_rise_ps = $&rise"
echo "dline_out_fall_ps = $&fall"
* trim moves OUT only, dither OUTD only
let still = 0.1 * lsb
if bad gt 0 or lsb lt 1.8 or lsb gt 2.0 or step le 0 or abs(outd_move) gt still or abs(out_move) gt still or dither lt 0.7 or dither gt 2 or split lt 253 or split gt 333 or pulse lt 600 or pulse gt 1500
  echo "dline check failed"
  quit 1
end
quit 0
.endc
.end
