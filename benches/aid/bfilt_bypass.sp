* Ring frequency step when the bias low-pass bypass opens
* The run starts from the operating point with the preset closed, so the filtered lines
* equal the bias lines, and the preset falls at 6 ns. Range 1, band 25 is the typical seed
* of N = 16, and vctrl sits near vmid. The same codes run near 3.2 GHz at ss, which
* leaves 12 periods on each side of the step. A third run starts with the bypass open, so
* its operating point holds the lines' own drop, and gives the step once the lines settle.
.param vc=0.433
.param fall=6n
.param closed={vdd}
Vdd vdd 0 {vdd}
Vrg vddr 0 {vdd}
Xb vdd 0 vdd vbn vbp vmid bias

* control voltage through the filter's R3 and C3
Vc vcs 0 {vc}
R3 vcs vctrl {18.9k*rscale}
C3 vctrl 0 {0.11p*cscale}

* range 1, band 25, each bit through a cell's output resistance and capacitance
Rr0 vdd r0 1k
Rr1 0 r1 1k
Rb0 vdd b0 1k
Rb1 0 b1 1k
Rb2 0 b2 1k
Rb3 vdd b3 1k
Rb4 vdd b4 1k
Cr0 r0 0 1f
Cr1 r1 0 1f
Cb0 b0 0 1f
Cb1 b1 0 1f
Cb2 b2 0 1f
Cb3 b3 0 1f
Cb4 b4 0 1f
Xr vddr 0 vctrl vmidf vbnf vbp r0 r1 b0 b1 b2 b3 b4 ck ring

* prescaler, output buffer at mid code, serializer pin
Xpresc vdd 0 ck 0 pout presc
Xbuf vdd 0 ck out 0 0 0 0 0 0 0 0 vdd outbuf
Cpin out 0 25f

* 1 GOhm on each internal node of the prescaler and buffer, written by the make target,
* because their dynamic nodes and open trim legs float at -40 C and the operating point fails
.include load_shunts.sp

* low-pass at the ring, last so that the ring keeps its threshold draws
Xf vdd 0 preset presetb boost vbn vmid vbnf vmidf bfilt

* preset falling with a 30 ps edge, boost low
Vpre pre_src 0 PWL(0 {closed} {fall} {closed} {fall+30p} 0)
Rpre pre_src preset 1k
Cpre preset 0 1f
Vpreb preb_src 0 PWL(0 {vdd-closed} {fall} {vdd-closed} {fall+30p} {vdd})
Rpreb preb_src presetb 1k
Cpreb presetb 0 1f
Rbst 0 boost 1k
Cbst boost 0 1f

.nodeset v(vbn)=0.39 v(vbnf)=0.39 v(vbp)=0.26 v(vmid)=0.43 v(vmidf)=0.43 v(xb.enb)=0 v(xb.vd)=0.17 v(xb.vr)=0.36 v(xb.g2)=0.12
.nodeset v(xr.sum)=0.3 v(xr.vsn)=0.4 v(xr.tail)=0.13 v(xr.o1)=0.35 v(xr.o2)=0.35 v(xr.o3)=0.35
.control
set num_threads=1

* preset falling at 6 ns, then held, so that the ring's own drift after the start cancels
* The ring stops with "timestep too small" at ff with a 2 ps maximum step.
tran 0.1p 12n 0 1p
meas tran t_first when v(ck)=0.35 rise=4
meas tran t_mid when v(ck)=0.35 rise=16
meas tran t_after_first when v(ck)=0.35 rise=1 td=7n
meas tran t_after_last when v(ck)=0.35 rise=13 td=7n
meas tran vbnf_before avg v(vbnf) from=4n to=5.9n
meas tran vbnf_after avg v(vbnf) from=8n to=12n
meas tran vmidf_before avg v(vmidf) from=4n to=5.9n
meas tran vmidf_after avg v(vmidf) from=8n to=12n
let ratio_fall = (t_mid - t_first)/(t_after_last - t_after_first)
let vbnf_step_uv = 1e6*(vbnf_after - vbnf_before)
let vmidf_step_uv = 1e6*(vmidf_after - vmidf_before)
alterparam fall=100n
reset
tran 0.1p 12n 0 1p
meas tran h_first when v(ck)=0.35 rise=4
meas tran h_mid when v(ck)=0.35 rise=16
meas tran h_after_first when v(ck)=0.35 rise=1 td=7n
meas tran h_after_last when v(ck)=0.35 rise=13 td=7n
let ratio_held = (h_mid - h_first)/(h_after_last - h_after_first)

* bypass open from the start, against the held run over the same edges
alterparam closed=0
reset
tran 0.1p 12n 0 1p
meas tran o_after_first when v(ck)=0.35 rise=1 td=7n
meas tran o_after_last when v(ck)=0.35 rise=13 td=7n
meas tran vbn_open avg v(vbn) from=8n to=12n
meas tran vbnf_open avg v(vbnf) from=8n to=12n
meas tran vmid_open avg v(vmid) from=8n to=12n
meas tran vmidf_open avg v(vmidf) from=8n to=12n
let f_ghz = 12/(tran2.h_after_last - tran2.h_after_first)/1e9
let step_ppm = 1e6*(tran1.ratio_fall - tran2.ratio_held)
let step_mhz = 1e3*f_ghz*(tran1.ratio_fall - tran2.ratio_held)
let drift_ppm = 1e6*(tran2.ratio_held - 1)
let settled_ppm = 1e6*((tran2.h_after_last - tran2.h_after_first)/(o_after_last - o_after_first) - 1)
let settled_mhz = 1e-3*f_ghz*settled_ppm
let vbn_drop_mv = 1e3*(vbn_open - vbnf_open)
let vmid_drop_mv = 1e3*(vmid_open - vmidf_open)
let vbnf_step_uv = tran1.vbnf_step_uv
let vmidf_step_uv = tran1.vmidf_step_uv
print f_ghz step_mhz step_ppm drift_ppm settled_mhz settled_ppm vbn_drop_mv vmid_drop_mv vbnf_step_uv vmidf_step_uv
echo SIMULATION DONE
.endc
.end
