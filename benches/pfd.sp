Detector lock flag against phase error

* one detector with its pump switch loads and a logic input on phase_ok
.subckt pfdcase vdd en ref_src fb_src cpout ok
Rref ref_src ref 50
Rfb fb_src fb 100
Cref ref 0 {cwire}
Cfb fb 0 {cwire}
Xpfd vdd 0 ref fb en up upb dn dnb ok pfd
Nlu cpout up cpout vdd pmos_lvt l=20n nfin=12
Nlub cpout upb cpout vdd pmos_lvt l=20n nfin=12
Nld cpout dn cpout 0 nmos_lvt l=20n nfin=9
Nldb cpout dnb cpout 0 nmos_lvt l=20n nfin=9
Nokp okb ok vdd vdd pmos_lvt l=20n nfin=2
Nokn okb ok 0 0 nmos_lvt l=20n nfin=2
.ends pfdcase

* supplies, enable and the reference
Vsupply vdd 0 {vdd}
Ven en 0 pwl(0 0 0.5n 0 0.53n {vdd})
Vcp cpout 0 0.35
Vref ref_src 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)

* feedback leading (m) or lagging (p) the reference by the named ps
Vfm1000 fm1000 0 pulse(0 {vdd} 1000p 20p 20p 1.98n 4n)
Vfm300 fm300 0 pulse(0 {vdd} 1700p 20p 20p 1.98n 4n)
Vfm100 fm100 0 pulse(0 {vdd} 1900p 20p 20p 1.98n 4n)
Vfz fz 0 pulse(0 {vdd} 2000p 20p 20p 1.98n 4n)
Vfp100 fp100 0 pulse(0 {vdd} 2100p 20p 20p 1.98n 4n)
Vfp300 fp300 0 pulse(0 {vdd} 2300p 20p 20p 1.98n 4n)
Vfp1000 fp1000 0 pulse(0 {vdd} 3000p 20p 20p 1.98n 4n)
Xm1000 vdd en ref_src fm1000 cpout okm1000 pfdcase
Xm300 vdd en ref_src fm300 cpout okm300 pfdcase
Xm100 vdd en ref_src fm100 cpout okm100 pfdcase
Xz vdd en ref_src fz cpout okz pfdcase
Xp100 vdd en ref_src fp100 cpout okp100 pfdcase
Xp300 vdd en ref_src fp300 cpout okp300 pfdcase
Xp1000 vdd en ref_src fp1000 cpout okp1000 pfdcase

.tran 2p 6.4n 0 2p uic
.control
set num_threads=1
run

* read the flag from the first reference edge after the enable
meas tran supply avg v(vdd) from=2.4n to=6.4n
meas tran m1000 avg v(okm1000) from=2.4n to=6.4n
meas tran m300 avg v(okm300) from=2.4n to=6.4n
meas tran m100 avg v(okm100) from=2.4n to=6.4n
meas tran z avg v(okz) from=2.4n to=6.4n
meas tran p100 avg v(okp100) from=2.4n to=6.4n
meas tran p300 avg v(okp300) from=2.4n to=6.4n
meas tran p1000 avg v(okp1000) from=2.4n to=6.4n

* count far errors flagged in phase and near errors flagged out of phase
let half = supply/2
let ok_false = (m1000 gt half) + (m300 gt half) + (p300 gt half) + (p1000 gt half)
let ok_missed = (m100 lt half) + (z lt half) + (p100 lt half)
print ok_false ok_missed
echo SIMULATION DONE
.endc
.end
