* Bias start-up from zero current
* The supply ramps from 0 V with en tied to it and every node at zero, so the bias has to
* leave its zero-current state through Rf alone.
Vsup vsup 0 PWL(0 0 20n {vdd})
Rsup vsup vdd 1
Cdec vdd 0 10p
Xb vdd 0 vdd vbn vbp vmid bias

* gate loads of the range DAC, the pump mirrors and the pump's preset buffer
Nln vdd vbn 0 0 nmos_lvt l=40n nfin=160
Nlm vdd vmid tm 0 nmos_lvt l=20n nfin=48
Rlm tm 0 {10k*rscale}

* Iunit is read as the current of R1, which Np2 passes whole into Nn1. The value of R1 is
* typed here, because a sign-off run renumbers the cell's devices, so change it with R1.
Bsense iunit 0 V=1e6*(v(vdd)-v(xb.vr))/(34k*rscale)

.control
set num_threads=1
tran 10p 200n 0 20p uic
meas tran iunit_ua find v(iunit) at=195n
meas tran iunit_early_ua find v(iunit) at=150n
meas tran vbn_v find v(vbn) at=195n
meas tran vmid_v find v(vmid) at=195n
let threshold = 0.9*iunit_ua
meas tran t_start when v(iunit)=$&threshold rise=1
let start_ns = t_start*1e9
let settle_pct = 100*abs(iunit_ua - iunit_early_ua)/iunit_ua
print iunit_ua start_ns settle_pct vbn_v vmid_v
echo SIMULATION DONE
.endc
.end
