* Detector reset overlap at zero phase error

* supplies and enable
Vsupply vdd 0 {vdd}
Vpfd vddp 0 {vdd}
Vensrc ensrc 0 pwl(0 0 0.5n 0 0.53n {vdd})
Ren ensrc en 1k
Cen en 0 1f

* reference through 50 ohm into its pad, feedback from a retiming flip-flop
Vref refsrc 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Rref refsrc ref 50
Cref ref 0 50f
Vfb fbsrc 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Rfb fbsrc fb 1k
Cfb fb 0 1f

* detector with the pump switch gates as loads
Xpfd vddp 0 ref fb en up upb dn dnb ok pfd
Vcp cpout 0 0.4
Nlu cpout up cpout vdd pmos_lvt l=20n nfin=12
Nlub cpout upb cpout vdd pmos_lvt l=20n nfin=12
Nld cpout dn cpout 0 nmos_lvt l=20n nfin=9
Nldb cpout dnb cpout 0 nmos_lvt l=20n nfin=9
Nokp okb ok vdd vdd pmos_lvt l=20n nfin=2
Nokn okb ok 0 0 nmos_lvt l=20n nfin=2

.tran 1p 6n 0 1p uic
.control
set num_threads=1
run

* read the second reference edge
meas tran t_ur when v(up)={vdd/2} rise=1 td=4.9n
meas tran t_uf when v(up)={vdd/2} fall=1 td=4.9n
meas tran t_dr when v(dn)={vdd/2} rise=1 td=4.9n
meas tran t_df when v(dn)={vdd/2} fall=1 td=4.9n
meas tran t_ref when v(ref)={vdd/2} rise=1 td=4.9n
let later_rise = (t_ur + t_dr + abs(t_ur - t_dr))/2
let first_fall = (t_uf + t_df - abs(t_uf - t_df))/2
let overlap_ps = (first_fall - later_rise)*1e12
let ref_to_up_ps = (t_ur - t_ref)*1e12
let skew_rise_ps = (t_dr - t_ur)*1e12
let skew_fall_ps = (t_df - t_uf)*1e12
print overlap_ps ref_to_up_ps skew_rise_ps skew_fall_ps
meas tran i_pfd avg i(Vpfd) from=1n to=5n
echo SIMULATION DONE
.endc
.end
