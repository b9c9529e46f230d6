* Pump charge per cycle with matched up and down pulses
* The stand-in bias is a diode-connected unit device fed by 10 uA at every corner.

* driver inverter
.subckt benchinv vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=3
Np y a vdd vdd pmos_lvt l=20n nfin=3
Cw y vss {cwire}
.ends benchinv

* supplies and bias
Vdd vdd 0 {vdd}
Ibias vdd vbn 10u
Nbias vbn vbn 0 0 nmos_lvt l=40n nfin=2
Vmidsource vmidsource 0 0.4
Rmid vmidsource vmid 10k

* 40 ps pulses at 250 MHz through 50 ohm and two inverters
Vpulse pulse 0 pulse(0 {vdd} 2n 15p 15p 25p 4n)
Vpulseb pulseb 0 pulse({vdd} 0 2n 15p 15p 25p 4n)
Rpulse pulse pulsein 50
Rpulseb pulseb pulsebin 50
Xup1 vdd 0 pulsein upmid benchinv
Xup2 vdd 0 upmid up benchinv
Xupb1 vdd 0 pulsebin upbmid benchinv
Xupb2 vdd 0 upbmid upb benchinv
Xdn1 vdd 0 pulsein dnmid benchinv
Xdn2 vdd 0 dnmid dn benchinv
Xdnb1 vdd 0 pulsebin dnbmid benchinv
Xdnb2 vdd 0 dnbmid dnb benchinv

* pump with both pulses, and with each alone
Vout out 0 0.4
Vc2 c2 0 0.4
Xboth vdd 0 up upb dn dnb vbn vdd 0 0 0 0 vdd 0 vdd 0 vmid out c2 cp
Voutup outup 0 0.4
Xuponly vdd 0 up upb 0 vdd vbn vdd 0 0 0 0 vdd 0 vdd 0 vmid outup c2 cp
Voutdn outdn 0 0.4
Xdnonly vdd 0 0 vdd dn dnb vbn vdd 0 0 0 0 vdd 0 vdd 0 vmid outdn c2 cp

* static currents for the conversion to time
Voutstaticup staticup 0 0.4
Xstaticup vdd 0 vdd 0 0 vdd vbn vdd 0 0 0 0 vdd 0 vdd 0 vmid staticup c2 cp
Voutstaticdn staticdn 0 0.4
Xstaticdn vdd 0 0 vdd vdd 0 vbn vdd 0 0 0 0 vdd 0 vdd 0 vmid staticdn c2 cp

.tran 1p 42n 0 1p
.control
set num_threads=1
run
meas tran qboth integ i(vout) from=22n to=42n
meas tran qup integ i(voutup) from=22n to=42n
meas tran qdn integ i(voutdn) from=22n to=42n
meas tran iup find i(voutstaticup) at=41n
meas tran idn find i(voutstaticdn) at=41n
let icp = (iup - idn) / 2
let qnet_fc = qboth / 5 * 1e15
let qup_fc = qup / 5 * 1e15
let qdn_fc = qdn / 5 * 1e15
let offset_ps = qboth / 5 / icp * 1e12
let up_width_ps = qup / 5 / iup * 1e12
let dn_width_ps = qdn / 5 / idn * 1e12
print qnet_fc qup_fc qdn_fc offset_ps up_width_ps dn_width_ps
echo SIMULATION DONE
.endc
.end
