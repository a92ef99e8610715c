bbpd decision, hold and resolution at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/bbpd.spice
.temp 27

vdd vdd 0 1.8
vr vr 0 1.5

* clock through the kind of gate that drives it
vck cks 0 pulse(0 1.5 1n 100p 100p 1.9n 4n)
xk1 cks 0 0 vr vr ckb sky130_fd_sc_hd__inv_2
xk2 ckb 0 0 vr vr clk sky130_fd_sc_hd__inv_4
cclk clk 0 4f

* ring node stand-in: 400 ps edges, early, late, early with EN low, early
vn ns 0 pwl(0n 0 0.7n 0 1.1n 1.5 2.4n 1.5 2.8n 0 5.1n 0 5.5n 1.5 6.8n 1.5 7.2n 0 8.7n 0 9.1n 1.5 10.4n 1.5 10.8n 0 12.7n 0 13.1n 1.5 14.4n 1.5 14.8n 0)
rn ns node 50
cn node 0 200f
ven ens 0 pwl(0n 1.8 8.5n 1.8 8.55n 0 12.5n 0 12.55n 1.8)
xen ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

x1 vr 0 clk node en q qb bbpd
xq q 0 0 vdd vdd lq sky130_fd_sc_hd__buf_2
xqb qb 0 0 vdd vdd lqb sky130_fd_sc_hd__buf_2

.tran 1p 16n 0 5p

.control
set num_threads=1
* a failed measure keeps the value set here
let ref = -1
let iq = -1
let q1 = -1
let q2 = 9
let q3 = 9
let q4 = -1
let tres = -1
run
meas tran ref avg v(x1.ref) from=0.5n to=0.9n
meas tran iq avg i(vr) from=0.5n to=0.9n
meas tran q1 find v(q) at=3.5n
meas tran q2 find v(q) at=7.5n
meas tran q3 find v(q) at=11.5n
meas tran q4 find v(q) at=15.5n
meas tran tres trig v(clk) val=0.75 rise=4 targ v(q) val=0.75 rise=1 td=13n
let iq_ua = -iq * 1e6
let early = q1 gt 0.75
let late = q2 lt 0.75
let hold = q3 lt 0.75
let again = q4 gt 0.75
let resolve = tres * 1e12
echo "bbpd_ref_v = $&ref"
echo "bbpd_static_ua = $&iq_ua"
echo "bbpd_q_early = $&early"
echo "bbpd_q_late_low = $&late"
echo "bbpd_q_held_with_en_low = $&hold"
echo "bbpd_resolve_ps = $&resolve"
if early eq 0 or late eq 0 or hold eq 0 or again eq 0 or tres lt 0 or resolve gt 1000 or ref lt 0.72 or ref gt 0.78
  echo "bbpd check failed"
  quit 1
end
quit 0
.endc
.end
