* cntwin: counter, windows and count captures at 762.5 MHz (N = 15.25), tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/cntwin.spice
.temp 27
.param vdd=1.8 t=1.311475n

Vdut vdut 0 {vdd}
Vbuf vbuf 0 {vdd}
Vreg vreg 0 1.5

* ring phases through kit buffers: CK0 rises at 0, CK2 at T/3, CK1 at 2T/3
Vck0 cki0 0 PULSE(0 {vdd} 0.7997n 40p 40p {t/2-40p} {t})
Xbck0 cki0 0 0 vbuf vbuf ck0 sky130_fd_sc_hd__buf_4
Vck2 cki2 0 PULSE(0 {vdd} 1.2368n 40p 40p {t/2-40p} {t})
Xbck2 cki2 0 0 vbuf vbuf ck2 sky130_fd_sc_hd__buf_4
Vck1 cki1 0 PULSE(0 {vdd} 0.3625n 40p 40p {t/2-40p} {t})
Xbck1 cki1 0 0 vbuf vbuf ck1 sky130_fd_sc_hd__buf_4

* reference, and REFD 60 ps ahead of the target edge (one period late in the fifth cycle)
Vref refi 0 PULSE(0 {vdd} 15.0574n 60p 60p 10n 20n)
Xbref refi 0 0 vbuf vbuf ref sky130_fd_sc_hd__buf_2
Vrefd refdi 0 PWL(0 0 16.4494n 0 16.5094n 1.5 26.4494n 1.5 26.5094n 0 36.5587n 0 36.6187n 1.5 46.5587n 1.5 46.6187n 0 56.6680n 0 56.7280n 1.5 66.6680n 1.5 66.7280n 0 76.7772n 0 76.8372n 1.5 86.7772n 1.5 86.8372n 0 97.7609n 0 97.8209n 1.5 107.7609n 1.5 107.8209n 0 116.5587n 0 116.6187n 1.5 126.5587n 1.5 126.6187n 0)
Xbrefd refdi 0 0 vreg vreg refd sky130_fd_sc_hd__buf_2

* PCW = 3 18 33 49 0 15 (two counts before each target) and STG = 0 2 1 0 0 2, launched after the falling edge of REF
Vpcw0 pcwi0 0 PWL(0 {vdd} 25.3574n {vdd} 25.4174n 0 45.3574n 0 45.4174n {vdd} 85.3574n {vdd} 85.4174n 0 105.3574n 0 105.4174n {vdd})
Xbpcw0 pcwi0 0 0 vbuf vbuf pcw0 sky130_fd_sc_hd__buf_2
Vpcw1 pcwi1 0 PWL(0 {vdd} 45.3574n {vdd} 45.4174n 0 105.3574n 0 105.4174n {vdd})
Xbpcw1 pcwi1 0 0 vbuf vbuf pcw1 sky130_fd_sc_hd__buf_2
Vpcw2 pcwi2 0 PWL(0 0 105.3574n 0 105.4174n {vdd})
Xbpcw2 pcwi2 0 0 vbuf vbuf pcw2 sky130_fd_sc_hd__buf_2
Vpcw3 pcwi3 0 PWL(0 0 105.3574n 0 105.4174n {vdd})
Xbpcw3 pcwi3 0 0 vbuf vbuf pcw3 sky130_fd_sc_hd__buf_2
Vpcw4 pcwi4 0 PWL(0 0 25.3574n 0 25.4174n {vdd} 45.3574n {vdd} 45.4174n 0 65.3574n 0 65.4174n {vdd} 85.3574n {vdd} 85.4174n 0)
Xbpcw4 pcwi4 0 0 vbuf vbuf pcw4 sky130_fd_sc_hd__buf_2
Vpcw5 pcwi5 0 PWL(0 0 45.3574n 0 45.4174n {vdd} 85.3574n {vdd} 85.4174n 0)
Xbpcw5 pcwi5 0 0 vbuf vbuf pcw5 sky130_fd_sc_hd__buf_2
Vstg0 stgi0 0 PWL(0 0 45.3574n 0 45.4174n {vdd} 65.3574n {vdd} 65.4174n 0)
Xbstg0 stgi0 0 0 vbuf vbuf stg0 sky130_fd_sc_hd__buf_2
Vstg1 stgi1 0 PWL(0 0 25.3574n 0 25.4174n {vdd} 45.3574n {vdd} 45.4174n 0 105.3574n 0 105.4174n {vdd})
Xbstg1 stgi1 0 0 vbuf vbuf stg1 sky130_fd_sc_hd__buf_2
Vrst rsti 0 PWL(0 0 10.9836n 0 11.0436n {vdd})
Xbrst rsti 0 0 vbuf vbuf rstn sky130_fd_sc_hd__buf_2

Xdut vdut 0 ck2 ck1 ck0 ref refd pcw5 pcw4 pcw3 pcw2 pcw1 pcw0 stg1 stg0 rstn win2 win1 win0 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 snap5 snap4 snap3 snap2 snap1 snap0 cntwin

* loads: an injection path per window, a logic buffer per count bit
Cwin0 win0 0 10f
Xlw0 win0 0 0 vbuf vbuf nw0 sky130_fd_sc_hd__buf_2
Xlv0 win0 0 0 vbuf vbuf nv0 sky130_fd_sc_hd__buf_2
Cwin1 win1 0 10f
Xlw1 win1 0 0 vbuf vbuf nw1 sky130_fd_sc_hd__buf_2
Xlv1 win1 0 0 vbuf vbuf nv1 sky130_fd_sc_hd__buf_2
Cwin2 win2 0 10f
Xlw2 win2 0 0 vbuf vbuf nw2 sky130_fd_sc_hd__buf_2
Xlv2 win2 0 0 vbuf vbuf nv2 sky130_fd_sc_hd__buf_2
Ccnt0 cnt0 0 3f
Xlcnt0 cnt0 0 0 vbuf vbuf ncnt0 sky130_fd_sc_hd__buf_2
Ccnt1 cnt1 0 3f
Xlcnt1 cnt1 0 0 vbuf vbuf ncnt1 sky130_fd_sc_hd__buf_2
Ccnt2 cnt2 0 3f
Xlcnt2 cnt2 0 0 vbuf vbuf ncnt2 sky130_fd_sc_hd__buf_2
Ccnt3 cnt3 0 3f
Xlcnt3 cnt3 0 0 vbuf vbuf ncnt3 sky130_fd_sc_hd__buf_2
Ccnt4 cnt4 0 3f
Xlcnt4 cnt4 0 0 vbuf vbuf ncnt4 sky130_fd_sc_hd__buf_2
Ccnt5 cnt5 0 3f
Xlcnt5 cnt5 0 0 vbuf vbuf ncnt5 sky130_fd_sc_hd__buf_2
Csnap0 snap0 0 3f
Xlsnap0 snap0 0 0 vbuf vbuf nsnap0 sky130_fd_sc_hd__buf_2
Csnap1 snap1 0 3f
Xlsnap1 snap1 0 0 vbuf vbuf nsnap1 sky130_fd_sc_hd__buf_2
Csnap2 snap2 0 3f
Xlsnap2 snap2 0 0 vbuf vbuf nsnap2 sky130_fd_sc_hd__buf_2
Csnap3 snap3 0 3f
Xlsnap3 snap3 0 0 vbuf vbuf nsnap3 sky130_fd_sc_hd__buf_2
Csnap4 snap4 0 3f
Xlsnap4 snap4 0 0 vbuf vbuf nsnap4 sky130_fd_sc_hd__buf_2
Csnap5 snap5 0 3f
Xlsnap5 snap5 0 0 vbuf vbuf nsnap5 sky130_fd_sc_hd__buf_2

* captured words as numbers, for the checks
Bcnt cntw 0 V = 1*u(v(cnt0)-0.9) + 2*u(v(cnt1)-0.9) + 4*u(v(cnt2)-0.9) + 8*u(v(cnt3)-0.9) + 16*u(v(cnt4)-0.9) + 32*u(v(cnt5)-0.9)
Bsnap snapw 0 V = 1*u(v(snap0)-0.9) + 2*u(v(snap1)-0.9) + 4*u(v(snap2)-0.9) + 8*u(v(snap3)-0.9) + 16*u(v(snap4)-0.9) + 32*u(v(snap5)-0.9)

.option method=trap
.tran 26p 115.5574n 0 26p

.control
set num_threads=1
run
let fails = 0

* CNT is PCW + 2, or PCW + 3 for the late REFD; SNAP is PCW + 1 here, read on the next REF edge
let cnt0 = -1
let snap0 = -1
meas tran cnt0 find v(cntw) at=35.3574n
meas tran snap0 find v(snapw) at=35.3574n
if abs(cnt0 - 5) > 0.5 or abs(snap0 - 4) > 0.5
  let fails = fails + 1
end
let cnt1 = -1
let snap1 = -1
meas tran cnt1 find v(cntw) at=55.3574n
meas tran snap1 find v(snapw) at=55.3574n
if abs(cnt1 - 20) > 0.5 or abs(snap1 - 19) > 0.5
  let fails = fails + 1
end
let cnt2 = -1
let snap2 = -1
meas tran cnt2 find v(cntw) at=75.3574n
meas tran snap2 find v(snapw) at=75.3574n
if abs(cnt2 - 35) > 0.5 or abs(snap2 - 34) > 0.5
  let fails = fails + 1
end
let cnt3 = -1
let snap3 = -1
meas tran cnt3 find v(cntw) at=95.3574n
meas tran snap3 find v(snapw) at=95.3574n
if abs(cnt3 - 51) > 0.5 or abs(snap3 - 50) > 0.5
  let fails = fails + 1
end
let cnt4 = -1
let snap4 = -1
meas tran cnt4 find v(cntw) at=115.3574n
meas tran snap4 find v(snapw) at=115.3574n
if abs(cnt4 - 3) > 0.5 or abs(snap4 - 1) > 0.5
  let fails = fails + 1
end

* each window opens about a period before the target edge of its stage and shuts just after it
let open0 = 0
let close0 = 0
let edge0 = 0
meas tran open0 when v(win0)=0.9 rise=1 from=15.0574n
meas tran close0 when v(win0)=0.9 fall=1 from=15.0574n
meas tran edge0 when v(ck0)=0.9 rise=1 from=$&open0
let win0_lead_ps = (edge0 - open0) * 1e12
let win0_lag_ps = (close0 - edge0) * 1e12
if win0_lead_ps < 150 or win0_lag_ps < 150 or close0 - open0 > 1.1 * 1.311475e-9
  let fails = fails + 1
end
let open2 = 0
let close2 = 0
let edge2 = 0
meas tran open2 when v(win2)=0.9 rise=1 from=35.0574n
meas tran close2 when v(win2)=0.9 fall=1 from=35.0574n
meas tran edge2 when v(ck2)=0.9 rise=1 from=$&open2
let win2_lead_ps = (edge2 - open2) * 1e12
let win2_lag_ps = (close2 - edge2) * 1e12
if win2_lead_ps < 150 or win2_lag_ps < 150 or close2 - open2 > 1.1 * 1.311475e-9
  let fails = fails + 1
end
let open1 = 0
let close1 = 0
let edge1 = 0
meas tran open1 when v(win1)=0.9 rise=1 from=55.0574n
meas tran close1 when v(win1)=0.9 fall=1 from=55.0574n
meas tran edge1 when v(ck1)=0.9 rise=1 from=$&open1
let win1_lead_ps = (edge1 - open1) * 1e12
let win1_lag_ps = (close1 - edge1) * 1e12
if win1_lead_ps < 150 or win1_lag_ps < 150 or close1 - open1 > 1.1 * 1.311475e-9
  let fails = fails + 1
end

let idut = 0
meas tran idut avg i(vdut) from=35.0574n to=115.0574n
let power_mw = -idut * 1.8 * 1e3
print cnt0 cnt1 cnt2 cnt3 cnt4 snap0 snap1 snap2 snap3 snap4
print win0_lead_ps win0_lag_ps win2_lead_ps win2_lag_ps win1_lead_ps win1_lag_ps
print power_mw fails
if fails > 0 or power_mw < 0.05
  quit 1
end
quit 0
.endc
.end
