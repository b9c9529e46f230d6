Detector lock flag window against feedback lead

* The detectors are placed as in the detector bench, so that each draws the same threshold
* offsets as the bench's detector in its place (m1000, m300, m100, z, p100, p300, p1000).
* Every one sees the same feedback, and the control loop steps its lead.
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

* supplies, enable, reference and feedback
.csparam supply={vdd}
Vsupply vdd 0 {vdd}
Ven en 0 pwl(0 0 0.5n 0 0.53n {vdd})
Vcp cpout 0 0.35
Vref ref_src 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)
Vfb fb_src 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
X1 vdd en ref_src fb_src cpout ok1 pfdcase
X2 vdd en ref_src fb_src cpout ok2 pfdcase
X3 vdd en ref_src fb_src cpout ok3 pfdcase
X4 vdd en ref_src fb_src cpout ok4 pfdcase
X5 vdd en ref_src fb_src cpout ok5 pfdcase
X6 vdd en ref_src fb_src cpout ok6 pfdcase
X7 vdd en ref_src fb_src cpout ok7 pfdcase

.control
set num_threads=1

* step the feedback from 380 ps early to 380 ps late, finer near the window edges, and
* read the flag after the first reference edge
let half = supply/2
foreach lead -380 -320 -300 -290 -280 -270 -260 -240 -200 -160 -140 -130 -120 -110 -100 -60 60 100 120 140 160 200 240 260 280 300 380
  let start = 2e-9 + $lead*1e-12
  alter @vfb[pulse] = [ 0 $&supply $&start 20p 20p 1.98n 4n ]
  tran 2p 3.6n 0 2p uic
  meas tran f1 find v(ok1) at=3.5n
  meas tran f2 find v(ok2) at=3.5n
  meas tran f3 find v(ok3) at=3.5n
  meas tran f4 find v(ok4) at=3.5n
  meas tran f5 find v(ok5) at=3.5n
  meas tran f6 find v(ok6) at=3.5n
  meas tran f7 find v(ok7) at=3.5n
  let b1 = f1 gt half
  let b2 = f2 gt half
  let b3 = f3 gt half
  let b4 = f4 gt half
  let b5 = f5 gt half
  let b6 = f6 gt half
  let b7 = f7 gt half
  echo lead $lead ps, in phase by detector 1 to 7: $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7
  destroy all
end
echo SIMULATION DONE
.endc
.end
