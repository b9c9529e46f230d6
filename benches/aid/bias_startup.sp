* Bias start-up from power-on and enable
Vdd vdd 0 PWL(0 0 50n {vdd})
Ven en 0 PWL(0 0 100n 0 100.03n {vdd})
Xb vdd 0 en vbn vbp vmid bias

* loads of the ring and pump mirrors
Vn dn 0 0.3
Nln dn vbn 0 0 nmos_lvt l=40n nfin=70
Vp dp 0 0.3
Nlp dp vbp vdd vdd pmos_lvt l=40n nfin=20
Nlm vdd vmid tm 0 nmos_lvt l=40n nfin=12
Ctm tm 0 1f

.control
set num_threads=1
save all @n.xb.nn1[ids] @n.xb.np2[ids]
tran 5p 300n 0 20p
meas tran iunit_off_ua find @n.xb.nn1[ids] at=95n
meas tran iunit_ua find @n.xb.nn1[ids] at=295n
meas tran iunit_pmos_ua find @n.xb.np2[ids] at=295n
meas tran vmid_v find v(vmid) at=295n
meas tran vbn_v find v(vbn) at=295n
meas tran t_start when @n.xb.nn1[ids]=9e-6 rise=1
let supply_w = -i(Vdd)*v(vdd)
meas tran bias_w avg supply_w from=250n to=300n
let start_ns = (t_start - 100n)*1e9
let bias_mw = bias_w*1e3
let iunit_off_ua = iunit_off_ua*1e6
let iunit_ua = iunit_ua*1e6
let iunit_pmos_ua = -iunit_pmos_ua*1e6
print start_ns iunit_off_ua iunit_ua iunit_pmos_ua vmid_v vbn_v bias_mw
echo SIMULATION DONE
.endc
.end
