* Bias start-up from zero current
* The supply ramps from 0 V with en tied to it and every node at zero, so the bias has to
* leave its zero-current state through Rf alone. The low-pass at the ring follows with the
* preset closed and boost high for the first 64 reference cycles, as the logic drives them
* from reset, so its pull-ups charge the lines and the vmid bypass opens until boost falls.
Vsup vsup 0 PWL(0 0 20n {vdd})
Rsup vsup vdd 1
Cdec vdd 0 10p
Xb vdd 0 vdd vbn vbp vmid bias
Xf vdd 0 preset presetb boost vbn vmid vbnf vmidf bfilt

* preset and boost from the logic, through a cell's output resistance and capacitance
Vpre pre_src 0 PWL(0 0 20n {vdd})
Rpre pre_src preset 1k
Cpre preset 0 1f
Rpreb 0 presetb 1k
Cpreb presetb 0 1f
Vbst bst_src 0 PWL(0 0 20n {vdd} 276n {vdd} 276.03n 0)
Rbst bst_src boost 1k
Cbst boost 0 1f

* gate loads of the pump mirrors and the pump's preset buffer
Nln vdd vbn 0 0 nmos_lvt l=40n nfin=20
Nlm vdd vmid tm 0 nmos_lvt l=20n nfin=48
Rlm tm 0 {10k*rscale}

* gate loads of the range DAC, the transconductor tail and its vmid side
Nlr vdd vbnf 0 0 nmos_lvt l=40n nfin=70
Nlt vdd vmidf tt 0 nmos_lvt l=40n nfin=4
Rlt tt 0 {20k*rscale}

* Iunit is read as the current of R1, which Np2 passes whole into Nn1. The value of R1 is
* typed here, because a sign-off run renumbers the cell's devices, so change it with R1.
Bsense iunit 0 V=1e6*(v(vdd)-v(xb.vr))/(34k*rscale)

.control
set num_threads=1
* The vmid clamp's inverters switch within a few ps, and a 100 ps maximum step stopped the
* run at ff with "timestep too small".
tran 10p 1000n 0 20p uic
meas tran iunit_ua find v(iunit) at=995n
meas tran iunit_early_ua find v(iunit) at=950n
meas tran vbn_v find v(vbn) at=995n
meas tran vmid_v find v(vmid) at=995n
meas tran vbnf_v find v(vbnf) at=995n
meas tran vmidf_v find v(vmidf) at=995n
let threshold = 0.9*iunit_ua
meas tran t_start when v(iunit)=$&threshold rise=1
let start_ns = t_start*1e9
let settle_pct = 100*abs(iunit_ua - iunit_early_ua)/iunit_ua

* settling of the filtered lines after boost falls (Vbst), to within 1 mV of their end values
let boost_off = 276n
let late = time gt boost_off
let vbnf_out = late*(abs(v(vbnf) - vbnf_v) gt 1m)*(time - boost_off)
let vmidf_out = late*(abs(v(vmidf) - vmidf_v) gt 1m)*(time - boost_off)
let vbnf_settle_ns = vecmax(vbnf_out)*1e9
let vmidf_settle_ns = vecmax(vmidf_out)*1e9
* distance of each filtered line from its source as boost falls, where the clamp has stopped
meas tran vbn_boost_v find v(vbn) at=276n
meas tran vmid_boost_v find v(vmid) at=276n
meas tran vbnf_boost_v find v(vbnf) at=276n
meas tran vmidf_boost_v find v(vmidf) at=276n
let vbnf_boost_mv = 1e3*(vbnf_boost_v - vbn_boost_v)
let vmidf_boost_mv = 1e3*(vmidf_boost_v - vmid_boost_v)
let vbnf_peak_mv = 1e3*(vecmax(late*v(vbnf)) - vbnf_v)
let vmidf_peak_mv = 1e3*(vecmax(late*v(vmidf)) - vmidf_v)
print iunit_ua start_ns settle_pct vbn_v vmid_v vbnf_settle_ns vmidf_settle_ns vbnf_boost_mv vmidf_boost_mv vbnf_peak_mv vmidf_peak_mv
echo SIMULATION DONE
.endc
.end
