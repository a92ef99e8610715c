bias testbench: reference, currents, temperature, supply, enable and start-up
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8
.include build/xschem/bias.spice

* switched instance for enable and start-up
vdd vdd 0 {vdd}
vdd_src vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd})
xen en_src 0 0 vdd_src vdd_src en sky130_fd_sc_hd__buf_2
xbias vdd 0 en vbn vbp vref bias

* enabled instance for the static checks
vdd2 vdd2 0 {vdd}
xen2 vdd_src 0 0 vdd_src vdd_src en2 sky130_fd_sc_hd__buf_2
xbias2 vdd2 0 en2 vbn2 vbp2 vref2 bias

* the mirror units quoted on the schematic
vdn dn 0 0.4
xmn dn vbn2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 mult=1 m=1
vdp dp 0 0.9
vsp sp 0 {vdd}
xmp dp vbp2 sp vdd2 sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 mult=1 m=1

.control
set num_threads=1
option method=trap

op
let i_off = abs(i(vdd))*1e6
let bias_ua = -i(vdd2)*1e6
let unit_n_ua = -i(vdn)*1e6
let unit_p_ua = i(vdp)*1e6
echo "vref = $&v(vref2)"
echo "vbn = $&v(vbn2)"
echo "vbp = $&v(vbp2)"
echo "bias_current_ua = $&bias_ua"
echo "vbn_unit_nfet_w2_l2_ua = $&unit_n_ua"
echo "vbp_unit_pfet_w20_l1_ua = $&unit_p_ua"
echo "off_current_ua = $&i_off"
echo "off_vbn = $&v(vbn)"
echo "off_vbp = $&v(vbp)"
if v(vref2) < 0.7 or v(vref2) > 0.8 or bias_ua < 40 or bias_ua > 130
  set failed = 1
end
if i_off > 1 or v(vbn) > 0.05 or v(vbp) < v(vdd) - 0.05
  set failed = 1
end

tran 1n 5u
let vref_end = 0
let t_ref = 1
meas tran vref_end find v(vref) at=5u
let err = abs(v(vref) - vref_end)
meas tran t_ref when err=7.5m fall=last
let settle_us = (t_ref - 200n)*1e6
echo "vref_settle_1pct_us = $&settle_us"
if settle_us > 2.5
  set failed = 1
end

dc temp -40 125 5
let vmax = vecmax(v(vref2))
let vmin = vecmin(v(vref2))
let span = (vmax - vmin)*1e3
echo "vref_span_m40_125c_mv = $&span"
if span > 40
  set failed = 1
end

dc vdd2 1.71 1.89 0.01
let line = (vecmax(v(vref2)) - vecmin(v(vref2)))*1e3
echo "vref_change_1v71_1v89_mv = $&line"
if line > 10
  set failed = 1
end

if $?failed
  echo "bias check failed"
  quit 1
end
quit 0
.endc
.end
