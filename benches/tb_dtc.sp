* dtc: intrinsic delay and full scale at tt, code stepped on the falling reference edge
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/dtc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8
.option method=trap

vdd vdd 0 {vdd}
vreg vsource 0 1.5
rreg vsource vregr 10
vref ref 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 9.8n 20n)
xin ref 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* code 0, then 511 from the falling edge at 10.1 ns
vcode code 0 pwl(0 0 10.1n 0 10.3n {vdd})
xc0 code 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xc1 code 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xc2 code 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xc3 code 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xc4 code 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xc5 code 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xc6 code 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_2
xc7 code 0 0 vdd vdd c7 sky130_fd_sc_hd__buf_2
xc8 code 0 0 vdd vdd c8 sky130_fd_sc_hd__buf_2

xdut vregr 0 in out c8 c7 c6 c5 c4 c3 c2 c1 c0 dtc
cload out 0 50f

.control
set num_threads=1
tran 1p 24n 0 5p
let d0 = 0
let d511 = 0
let edge = 0
meas tran d0 trig v(in) val=0.9 rise=1 targ v(out) val=0.75 rise=1
meas tran d511 trig v(in) val=0.9 rise=2 targ v(out) val=0.75 rise=2
meas tran edge trig v(out) val=0.3 rise=1 targ v(out) val=1.2 rise=1
if d0 < 1e-12 or d511 < 1e-12 or edge < 1e-12
  echo "dtc: a measure failed"
  quit 1
end
let delay0_ps = d0 * 1e12
let range_ps = (d511 - d0) * 1e12
let edge_ps = edge * 1e12
print delay0_ps range_ps edge_ps
quit 0
.endc
.end
