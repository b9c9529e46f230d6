* Pull-up current of the bias low-pass
* Boost is high and the preset open, and a source holds each filtered line at 0.2 V. The
* vmid line is then swept up to find where its clamp stops, against vmid at that point.
Vdd vdd 0 {vdd}
Xb vdd 0 vdd vbn vbp vmid bias
Xf vdd 0 preset presetb boost vbn vmid vbnf vmidf bfilt

* preset open and boost high, through a cell's output resistance and capacitance
Rpre 0 preset 1k
Cpre preset 0 1f
Rpreb vdd presetb 1k
Cpreb presetb 0 1f
Rbst vdd boost 1k
Cbst boost 0 1f

* gate loads of the pump and its preset buffer
Nln vdd vbn 0 0 nmos_lvt l=40n nfin=20
Nlm vdd vmid tm 0 nmos_lvt l=20n nfin=48
Rlm tm 0 {10k*rscale}

* filtered lines held at 0.2 V
Vn vbnf 0 0.2
Vm vmidf 0 0.2

.nodeset v(vbn)=0.38 v(vbp)=0.26 v(vmid)=0.43 v(xb.enb)=0 v(xb.vd)=0.17 v(xb.vr)=0.36 v(xb.g2)=0.12
.control
set num_threads=1
op
let vbn_pullup_ua = 1e6*i(Vn)
let vmid_pullup_ua = 1e6*i(Vm)
print vbn_pullup_ua vmid_pullup_ua

* sweep the vmid line through its level
dc Vm 0.2 0.5 0.5m
meas dc vmid_stop when v(xf.me)=0.35 fall=last
meas dc vmid_below_1ua when i(Vm)=1e-6 fall=last
meas dc vmid_at_stop find v(vmid) at=vmid_stop
let stop_mv = 1e3*(vmid_stop - vmid_at_stop)
let below_1ua_mv = 1e3*(vmid_below_1ua - vmid_at_stop)
print stop_mv below_1ua_mv
echo SIMULATION DONE
.endc
.end
