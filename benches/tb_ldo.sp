ldo testbench: regulation, psrr, load step and enable
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8
.include build/xschem/bias.spice
.include build/xschem/ldo.spice

* supplies, bias on its own source for the ldo current
vdd vdd 0 {vdd} ac 1
vddb vddb 0 {vdd} ac 1
ven en_src 0 pwl(0 {vdd} 8u {vdd} 8.1u 0)
xen en_src 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbias vddb 0 en vbn vbp vref bias
xldo vdd 0 en vref vbn vout rdy ldo

* load: dc part for op and ac, stepped part for the transient
iload vout 0 dc 0.5m
istep vout 0 dc 0 pwl(0 0 1u 0 1.001u 2.5m 4u 2.5m 4.001u 0 7u 0 7.001u -0.5m)

* a second bias and regulator enabled at 1 us, into the ring's 1.5 ma as a resistor
vddc vddc 0 {vdd}
ven2 en2_src 0 pwl(0 0 1u 0 1.01u {vdd})
xen2 en2_src 0 0 vddc vddc en2 sky130_fd_sc_hd__buf_2
xbias2 vddc 0 en2 vbn2 vbp2 vref2 bias
xldo2 vddc 0 en2 vref2 vbn2 vout2 rdy2 ldo
rload2 vout2 0 1k
* the logic's input and its wire on each ready
crdy rdy 0 30f
crdy2 rdy2 0 30f

.control
set num_threads=1
option method=trap
op
let p_ldo = (-i(vdd) - 0.5m)*v(vdd)*1e3
set p_ldo_text = "$&p_ldo"
let vout_05 = v(vout)
set vout_low = "$&vout_05"
alter iload dc=3m
op
let vout_3 = v(vout)
let vout_05 = $vout_low
let reg = (vout_3 - vout_05)*1e3
let p_ldo = $p_ldo_text
echo "vout_0p5ma = $&vout_05"
echo "vout_3ma = $&vout_3"
echo "load_regulation_mv = $&reg"
echo "ldo_quiescent_mw = $&p_ldo"
if vout_05 < 1.4 or vout_05 > 1.6 or abs(reg) > 10 or p_ldo > 0.3
  set failed = 1
end

alter iload dc=1.5m
noise v(vout) vdd dec 10 10k 100meg
* the spectra come before the totals, which are left current
setplot previous
let noise_100k = 1e9
let noise_1m = 1e9
let noise_10m = 1e9
let density = onoise_spectrum*1e9
let noise_100k = density[10]
let noise_1m = density[20]
let noise_10m = density[30]
echo "vout_noise_100khz_nv = $&noise_100k"
echo "vout_noise_1mhz_nv = $&noise_1m"
echo "vout_noise_10mhz_nv = $&noise_10m"
* the budget's envelope, 10 nv white with a 1 mhz corner
if noise_1m > 14.1 or noise_10m > 10.5
  set failed = 1
end

alter iload dc=2m
ac dec 10 10k 100meg
let gain_2ma = 0
meas ac gain_2ma find vdb(vout) at=1meg
let psrr = -gain_2ma
echo "psrr_1mhz_2ma_db = $&psrr"
if psrr < 26
  set failed = 1
end
alter iload dc=3m
ac dec 10 10k 100meg
let gain_3ma = 0
meas ac gain_3ma find vdb(vout) at=1meg
let psrr = -gain_3ma
echo "psrr_1mhz_3ma_db = $&psrr"
if psrr < 26
  set failed = 1
end

alter iload dc=0.5m
tran 1n 60u
* a failed measure must not pass
let v_min = 0
let v_max = 9
let t_up = 1
let t_down = 1
let t_start = 1
let v_off = 9
let i_off = 1
meas tran v_low avg v(vout) from=0.8u to=1u
meas tran v_min min v(vout) from=1u to=4u
meas tran v_high avg v(vout) from=3.8u to=4u
meas tran v_max max v(vout) from=4u to=7u
meas tran v_back avg v(vout) from=6.8u to=7u
let err_up = abs(v(vout) - v_high)
let err_down = abs(v(vout) - v_back)
meas tran t_up when err_up=2m fall=last from=1u to=3.9u
meas tran t_down when err_down=2m fall=last from=4u to=6.9u
meas tran v_off find v(vout) at=60u
meas tran i_off avg i(vdd) from=59u to=60u
meas tran v_started avg v(vout2) from=58u to=60u
let err_start = abs(v(vout2) - v_started)
meas tran t_start when err_start=2m fall=last from=1u to=58u
let start_us = (t_start - 1u)*1e6
echo "start_settle_2mv_us = $&start_us"
let t_ready = 1
let v_ready = 9
let rdy_early = 9
meas tran rdy_early max v(rdy2) from=0 to=1u
meas tran t_ready when v(rdy2)=0.9 rise=1
meas tran v_ready find v(vout2) at=$&t_ready
let ready_us = (t_ready - 1u)*1e6
let ready_error = abs(v_ready - v_started)*1e3
echo "ready_after_en_us = $&ready_us"
echo "ready_error_mv = $&ready_error"
if rdy_early > 0.1 or ready_us > 8 or ready_error > 2
  set failed = 1
end
let undershoot = (v_low - v_min)*1e3
let overshoot = (v_max - v_high)*1e3
let settle_up = (t_up - 1u)*1e9
let settle_down = (t_down - 4u)*1e9
let off_ua = abs(i_off)*1e6
echo "step_undershoot_mv = $&undershoot"
echo "step_settle_2mv_ns = $&settle_up"
echo "release_overshoot_mv = $&overshoot"
echo "release_settle_2mv_ns = $&settle_down"
echo "off_vout = $&v_off"
echo "off_current_ua = $&off_ua"
if undershoot > 120 or settle_up > 2500 or settle_down > 2500 or v_off > 0.05 or off_ua > 1 or start_us > 20
  set failed = 1
end

if $?failed
  echo "ldo check failed"
  quit 1
end
quit 0
.endc
.end
