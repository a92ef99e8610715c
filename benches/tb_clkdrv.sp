clkdrv testbench: power, edges and duty at 762.5 MHz into the serializer clock
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8
.param per={1/762.5e6}
.include build/xschem/clkdrv.spice

* clkdrv supply apart from the source buffer and the flip-flops
vdd vdd 0 {vdd}
vsrc vsrc 0 {vdd}
vff vff 0 {vdd}

* tap buffer stand-in
vclk clk 0 pulse(0 {vdd} 0 50p 50p {per/2-50p} {per})
xtap clk 0 0 vsrc vsrc in sky130_fd_sc_hd__buf_2

xdrv vdd 0 in out clkdrv

* serializer clock: eight flip-flop clock pins and the wire
xff0 out 0 0 0 vff vff q0 sky130_fd_sc_hd__dfxtp_1
xff1 out 0 0 0 vff vff q1 sky130_fd_sc_hd__dfxtp_1
xff2 out 0 0 0 vff vff q2 sky130_fd_sc_hd__dfxtp_1
xff3 out 0 0 0 vff vff q3 sky130_fd_sc_hd__dfxtp_1
xff4 out 0 0 0 vff vff q4 sky130_fd_sc_hd__dfxtp_1
xff5 out 0 0 0 vff vff q5 sky130_fd_sc_hd__dfxtp_1
xff6 out 0 0 0 vff vff q6 sky130_fd_sc_hd__dfxtp_1
xff7 out 0 0 0 vff vff q7 sky130_fd_sc_hd__dfxtp_1
cwire out 0 150f

.control
set num_threads=1
option method=trap
tran 2p 28n
meas tran vdd_level avg v(vdd) from=10n to=20n
let low = 0.2*vdd_level
let high = 0.8*vdd_level
let mid = 0.5*vdd_level
let r1 = 0
let r2 = 1
let f1 = 0
let f2 = 1
meas tran r1 when v(out)=low rise=8
meas tran r2 when v(out)=high rise=8
meas tran f1 when v(out)=high fall=8
meas tran f2 when v(out)=low fall=8
meas tran out_up when v(out)=mid rise=8
meas tran out_down when v(out)=mid fall=8
meas tran out_up2 when v(out)=mid rise=9
meas tran in_up when v(in)=mid rise=8
meas tran in_down when v(in)=mid fall=8
meas tran in_up2 when v(in)=mid rise=9
* fifteen whole periods
let i_drv = -1
let i_ff = -1
meas tran i_drv avg i(vdd) from=6.5574n to=26.2295n
meas tran i_ff avg i(vff) from=6.5574n to=26.2295n
let rise_ps = (r2 - r1)*1e12
let fall_ps = (f2 - f1)*1e12
let duty_out = (out_down - out_up)/(out_up2 - out_up)*100
if duty_out < 0
  let duty_out = duty_out + 100
end
let duty_in = (in_down - in_up)/(in_up2 - in_up)*100
if duty_in < 0
  let duty_in = duty_in + 100
end
let duty_error = duty_out + duty_in - 100
let power_mw = -i_drv*vdd_level*1e3
let ff_power_mw = -i_ff*vdd_level*1e3
let delay_ps = (out_down - in_up)*1e12
if delay_ps < 0
  let delay_ps = delay_ps + 1311.475
end
echo "power_mw = $&power_mw"
echo "rise_20_80_ps = $&rise_ps"
echo "fall_80_20_ps = $&fall_ps"
echo "duty_out_pct = $&duty_out"
echo "duty_in_pct = $&duty_in"
echo "duty_added_pct = $&duty_error"
echo "delay_in_rise_to_out_fall_ps = $&delay_ps"
echo "flipflop_clock_power_mw = $&ff_power_mw"
if power_mw > 4 or rise_ps > 100 or fall_ps > 100 or abs(duty_error) > 3
  echo "clkdrv check failed"
  quit 1
end
quit 0
.endc
.end
