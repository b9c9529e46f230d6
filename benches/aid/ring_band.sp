* Ring frequency and power of one band
.param vc=0.40
Vdd vdd 0 {vdd}
Vrg vddr 0 PWL(0 {0.9*vdd} 20p {vdd})
Xb vdd 0 vdd vbn vbp vmid bias

* control voltage through the filter's R3 and C3
Vc vcs 0 {vc}
R3 vcs vctrl {18.9k*rscale}
C3 vctrl 0 {0.11p*cscale}

* range 1, band 16
Vr0 r0 0 {vdd}
Vr1 r1 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}
Xr vddr 0 vctrl vmidf vbnf vbp r0 r1 b0 b1 b2 b3 b4 ck ring

* prescaler, output buffer at mid code, serializer pin
Xpresc vdd 0 ck 0 pout presc
Xbuf vdd 0 ck out 0 0 0 0 0 0 0 0 vdd outbuf
Cpin out 0 25f

* low-pass at the ring, bypass open and pull-ups off
* It comes last, so that it moves no other threshold draw, and the op sets its lines.
Xf vdd 0 preset presetb boost vbn vmid vbnf vmidf bfilt
Rpre 0 preset 1k
Cpre preset 0 1f
Rpreb vdd presetb 1k
Cpreb presetb 0 1f
Rbst 0 boost 1k
Cbst boost 0 1f

.nodeset v(vbn)=0.38 v(vbnf)=0.38 v(vbp)=0.26 v(vmid)=0.41 v(vmidf)=0.41 v(xb.enb)=0 v(xb.vd)=0.17 v(xb.vr)=0.36 v(xb.g2)=0.12
.nodeset v(xr.sum)=0.3 v(xr.vsn)=0.4 v(xr.tail)=0.13 v(xr.o1)=0.35 v(xr.o2)=0.35 v(xr.o3)=0.35
.control
set num_threads=1
tran 2p 4n 0 2p
meas tran t_first when v(ck)=0.35 rise=3
meas tran t_last when v(ck)=0.35 rise=11
meas tran ring_a avg i(Vrg) from=t_first to=t_last
meas tran vctrl_v avg v(vctrl) from=t_first to=t_last
let freq_ghz = 8/(t_last - t_first)/1e9
let ring_w = -ring_a*v(vddr)[length(v(vddr))-1]
let ring_mw = ring_w*1e3
print freq_ghz ring_mw vctrl_v
echo SIMULATION DONE
.endc
.end
