* Pump current against output voltage
* The stand-in bias is a diode-connected unit device fed by 10 uA at every corner.

* supplies and bias
Vdd vdd 0 {vdd}
Vddidle vddidle 0 {vdd}
Ibias vdd vbn 10u
Nbias vbn vbn 0 0 nmos_lvt l=40n nfin=2
Vmidsource vmidsource 0 0.4
Rmid vmidsource vmid 10k

* output held by a swept source
Vsweep sweep 0 0.4
Vup outup sweep 0
Vdown outdown sweep 0
Vidle outidle sweep 0
Vc2up c2up sweep 0
Vc2down c2down sweep 0
Vc2idle c2idle sweep 0

* pump steering up, down and to idle, preset off
Xup vdd 0 vdd 0 0 vdd vbn 0 vdd vmid outup c2up cp
Xdown vdd 0 0 vdd vdd 0 vbn 0 vdd vmid outdown c2down cp
Xidle vddidle 0 0 vdd 0 vdd vbn 0 vddidle vmid outidle c2idle cp

.control
set num_threads=1
dc vsweep 0.2 0.6 0.01
let iup = i(vup)
let idown = -i(vdown)
let mismatch = (iup - idown) / (iup + idown) * 2
meas dc iup_030 find iup at=0.30
meas dc iup_040 find iup at=0.40
meas dc iup_050 find iup at=0.50
meas dc idown_030 find idown at=0.30
meas dc idown_040 find idown at=0.40
meas dc idown_050 find idown at=0.50
meas dc mismatch_030 find mismatch at=0.30
meas dc mismatch_040 find mismatch at=0.40
meas dc mismatch_050 find mismatch at=0.50
meas dc iup_025 find iup at=0.25
meas dc idown_025 find idown at=0.25
meas dc iup_055 find iup at=0.55
meas dc idown_055 find idown at=0.55
let ileak = i(vidle)
let ileakc2 = i(vc2idle)
meas dc leak_out_040 find ileak at=0.40
meas dc leak_c2_040 find ileakc2 at=0.40
let power = -i(vddidle) * v(vddidle)
meas dc power_040 find power at=0.40
echo SIMULATION DONE
.endc
.end
