dco_stage testbench: three stages in a ring at mid band, edge order, tap levels and ring power
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8 vreg=1.5
.include build/xschem/dco_stage.spice
.include spice/ring.spice

vdd vdd 0 {vdd}
vreg vreg 0 {vreg}

* band 12, fine code 128, through kit buffers
vset set 0 {vdd}
xbset set 0 0 vdd vdd one sky130_fd_sc_hd__buf_2
xbclr 0 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2
xring vreg 0 vdd n0 n1 n2 tapc0 tapc1 tapc2 tapd0 tapd1 tapd2
+ zero one one zero zero
+ one zero zero zero zero zero zero zero
+ zero zero zero zero ring

* injection path estimates, cntwin on the tapc outputs, clkdrv on tapd0
cinj0 n0 0 20f
cinj1 n1 0 20f
cinj2 n2 0 20f
ctapc0 tapc0 0 20f
ctapc1 tapc1 0 20f
ctapc2 tapc2 0 20f
ctapd0 tapd0 0 10f
xclkp clkdrv_in tapd0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xclkn clkdrv_in tapd0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ic v(n0)=0.55 v(n1)=0.8 v(n2)=0.7

.control
set num_threads=1
option method=trap
tran 20p 40n 0 20p
let vth = 0.5 * v(vreg)[0]
let start = -1
let finish = -1
let rise2 = -1
let rise1 = -1
let ireg = 1
let idd = 1
let tapc_high = -1
let tapc_low = -1
let tapd_high = -1
let tapd_low = -1
meas tran start when v(n0)=$&vth rise=20
meas tran finish when v(n0)=$&vth rise=24
meas tran rise2 when v(n2)=$&vth rise=1 td=$&start
meas tran rise1 when v(n1)=$&vth rise=1 td=$&start
meas tran ireg avg i(vreg) from=$&start to=$&finish
meas tran idd avg i(vdd) from=$&start to=$&finish
meas tran tapc_high max v(tapc0) from=$&start to=$&finish
meas tran tapc_low min v(tapc0) from=$&start to=$&finish
meas tran tapd_high max v(tapd1) from=$&start to=$&finish
meas tran tapd_low min v(tapd1) from=$&start to=$&finish
if start < 0 or finish < 0 or rise2 < 0 or rise1 < 0 or ireg > 0 or idd > 0 or tapc_high < 0 or tapc_low < -0.5 or tapd_high < 0 or tapd_low < -0.5
  echo "a measure failed"
  quit 1
end
let period = (finish - start) / 4
let f_mhz = 1e-6 / period
let phase2 = (rise2 - start) / period
let phase1 = (rise1 - start) / period
let ring_power_mw = -ireg * v(vreg)[0] * 1e3
let tap_power_mw = -idd * v(vdd)[0] * 1e3
echo "f_mhz = $&f_mhz"
echo "phase_n2 = $&phase2"
echo "phase_n1 = $&phase1"
echo "ring_power_mw = $&ring_power_mw"
echo "tap_power_mw = $&tap_power_mw"
echo "tapc_high_v = $&tapc_high"
echo "tapc_low_v = $&tapc_low"
echo "tapd_high_v = $&tapd_high"
echo "tapd_low_v = $&tapd_low"
if phase2 < 0.28 or phase2 > 0.39 or phase1 < 0.61 or phase1 > 0.72
  echo "rising edges out of the order 0, 2, 1"
  quit 1
end
let full = v(vdd)[0]
if tapc_high < 0.95 * full or tapc_low > 0.05 * full or tapd_high < 0.95 * full or tapd_low > 0.05 * full
  echo "tap outputs not at full swing"
  quit 1
end
quit 0
.endc
.end
