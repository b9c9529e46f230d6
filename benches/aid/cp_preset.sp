* Preset of the loop filter to vmid
* The stand-in bias is a diode-connected unit device fed by 10 uA at every corner.

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd vbn 10u
Nbias vbn vbn 0 0 nmos_lvt l=40n nfin=2
Vmidsource vmidsource 0 0.4
Rmid vmidsource vmid 10k

* preset asserted at 1 ns through 50 ohm with 20 ps edges
Vpreset presetsource 0 pwl 0 0 1n 0 1.02n {vdd}
Rpreset presetsource preset 50
Vpresetb presetbsource 0 pwl 0 {vdd} 1n {vdd} 1.02n 0
Rpresetb presetbsource presetb 50

* filter charged from 0 V and from vdd, pump idle
Xlow vdd 0 0 vdd 0 vdd vbn vdd 0 0 0 0 vdd preset presetb vmid cpoutlow c2low cp
Xflow 0 cpoutlow c2low vctrllow lpf
Xhigh vdd 0 0 vdd 0 vdd vbn vdd 0 0 0 0 vdd preset presetb vmid cpouthigh c2high cp
Xfhigh 0 cpouthigh c2high vctrlhigh lpf
.ic v(cpoutlow)=0 v(c2low)=0 v(vctrllow)=0 v(cpouthigh)={vdd} v(c2high)={vdd} v(vctrlhigh)={vdd}

* drive capability at vmid -/+ 0.2 V
Vsource sourcenode 0 0.2
Vsink sinknode 0 0.6
Xsource vdd 0 0 vdd 0 vdd vbn vdd 0 0 0 0 vdd preset presetb vmid sourcenode sourcenode cp
Xsink vdd 0 0 vdd 0 vdd vbn vdd 0 0 0 0 vdd preset presetb vmid sinknode sinknode cp

.tran 10p 400n 0 20p uic
.control
set num_threads=1
run
let isource = i(vsource)
let isink = -i(vsink)
meas tran source_ua find isource at=300n
meas tran sink_ua find isink at=300n
let isource_ua = source_ua * 1e6
let isink_ua = sink_ua * 1e6
print isource_ua isink_ua
meas tran c2_final_low find v(c2low) at=399n
meas tran c2_final_high find v(c2high) at=399n
meas tran vmid_value find v(vmid) at=399n
meas tran settle_low when v(c2low)=0.395 rise=1
meas tran settle_high when v(c2high)=0.405 fall=1
let settle_low_ns = (settle_low - 1n) * 1e9
let settle_high_ns = (settle_high - 1n) * 1e9
print settle_low_ns settle_high_ns
echo SIMULATION DONE
.endc
.end
