* PFD phase_ok against phase error

* reference through 50 ohm with 30 ps edges
Vsupply vdd 0 {vdd}
Vref refsrc 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)
Ven en 0 pwl(0 0 4.5n 0 4.53n {vdd})
Vbias cpout 0 0.35

* pump switch gates as loads, lock detector input on phase_ok

* fb -1000 ps from ref, from a kit inverter as the swallow output
Rref_m1000 refsrc ref_m1000 50
Vfb_m1000 fbsrc_m1000 0 pulse({vdd} 0 1000p 20p 20p 1.98n 4n)
Rfb_m1000 fbsrc_m1000 fbdrv_m1000 100
Xfbdrv_m1000 0 vdd fbdrv_m1000 fb_m1000 INVx1_ASAP7_75t_L
Xpfd_m1000 vdd 0 ref_m1000 fb_m1000 en up_m1000 upb_m1000 dn_m1000 dnb_m1000 ok_m1000 pfd
Nlu_m1000 cpout up_m1000 cpout vdd pmos_lvt l=20n nfin=12
Nlub_m1000 cpout upb_m1000 cpout vdd pmos_lvt l=20n nfin=12
Nld_m1000 cpout dn_m1000 cpout 0 nmos_lvt l=20n nfin=9
Nldb_m1000 cpout dnb_m1000 cpout 0 nmos_lvt l=20n nfin=9
Xok_m1000 0 vdd ok_m1000 okl_m1000 INVx1_ASAP7_75t_L

* fb -300 ps from ref, from a kit inverter as the swallow output
Rref_m300 refsrc ref_m300 50
Vfb_m300 fbsrc_m300 0 pulse({vdd} 0 1700p 20p 20p 1.98n 4n)
Rfb_m300 fbsrc_m300 fbdrv_m300 100
Xfbdrv_m300 0 vdd fbdrv_m300 fb_m300 INVx1_ASAP7_75t_L
Xpfd_m300 vdd 0 ref_m300 fb_m300 en up_m300 upb_m300 dn_m300 dnb_m300 ok_m300 pfd
Nlu_m300 cpout up_m300 cpout vdd pmos_lvt l=20n nfin=12
Nlub_m300 cpout upb_m300 cpout vdd pmos_lvt l=20n nfin=12
Nld_m300 cpout dn_m300 cpout 0 nmos_lvt l=20n nfin=9
Nldb_m300 cpout dnb_m300 cpout 0 nmos_lvt l=20n nfin=9
Xok_m300 0 vdd ok_m300 okl_m300 INVx1_ASAP7_75t_L

* fb -100 ps from ref, from a kit inverter as the swallow output
Rref_m100 refsrc ref_m100 50
Vfb_m100 fbsrc_m100 0 pulse({vdd} 0 1900p 20p 20p 1.98n 4n)
Rfb_m100 fbsrc_m100 fbdrv_m100 100
Xfbdrv_m100 0 vdd fbdrv_m100 fb_m100 INVx1_ASAP7_75t_L
Xpfd_m100 vdd 0 ref_m100 fb_m100 en up_m100 upb_m100 dn_m100 dnb_m100 ok_m100 pfd
Nlu_m100 cpout up_m100 cpout vdd pmos_lvt l=20n nfin=12
Nlub_m100 cpout upb_m100 cpout vdd pmos_lvt l=20n nfin=12
Nld_m100 cpout dn_m100 cpout 0 nmos_lvt l=20n nfin=9
Nldb_m100 cpout dnb_m100 cpout 0 nmos_lvt l=20n nfin=9
Xok_m100 0 vdd ok_m100 okl_m100 INVx1_ASAP7_75t_L

* fb 0 ps from ref, from a kit inverter as the swallow output
Rref_z refsrc ref_z 50
Vfb_z fbsrc_z 0 pulse({vdd} 0 2000p 20p 20p 1.98n 4n)
Rfb_z fbsrc_z fbdrv_z 100
Xfbdrv_z 0 vdd fbdrv_z fb_z INVx1_ASAP7_75t_L
Xpfd_z vdd 0 ref_z fb_z en up_z upb_z dn_z dnb_z ok_z pfd
Nlu_z cpout up_z cpout vdd pmos_lvt l=20n nfin=12
Nlub_z cpout upb_z cpout vdd pmos_lvt l=20n nfin=12
Nld_z cpout dn_z cpout 0 nmos_lvt l=20n nfin=9
Nldb_z cpout dnb_z cpout 0 nmos_lvt l=20n nfin=9
Xok_z 0 vdd ok_z okl_z INVx1_ASAP7_75t_L

* fb 100 ps from ref, from a kit inverter as the swallow output
Rref_p100 refsrc ref_p100 50
Vfb_p100 fbsrc_p100 0 pulse({vdd} 0 2100p 20p 20p 1.98n 4n)
Rfb_p100 fbsrc_p100 fbdrv_p100 100
Xfbdrv_p100 0 vdd fbdrv_p100 fb_p100 INVx1_ASAP7_75t_L
Xpfd_p100 vdd 0 ref_p100 fb_p100 en up_p100 upb_p100 dn_p100 dnb_p100 ok_p100 pfd
Nlu_p100 cpout up_p100 cpout vdd pmos_lvt l=20n nfin=12
Nlub_p100 cpout upb_p100 cpout vdd pmos_lvt l=20n nfin=12
Nld_p100 cpout dn_p100 cpout 0 nmos_lvt l=20n nfin=9
Nldb_p100 cpout dnb_p100 cpout 0 nmos_lvt l=20n nfin=9
Xok_p100 0 vdd ok_p100 okl_p100 INVx1_ASAP7_75t_L

* fb 300 ps from ref, from a kit inverter as the swallow output
Rref_p300 refsrc ref_p300 50
Vfb_p300 fbsrc_p300 0 pulse({vdd} 0 2300p 20p 20p 1.98n 4n)
Rfb_p300 fbsrc_p300 fbdrv_p300 100
Xfbdrv_p300 0 vdd fbdrv_p300 fb_p300 INVx1_ASAP7_75t_L
Xpfd_p300 vdd 0 ref_p300 fb_p300 en up_p300 upb_p300 dn_p300 dnb_p300 ok_p300 pfd
Nlu_p300 cpout up_p300 cpout vdd pmos_lvt l=20n nfin=12
Nlub_p300 cpout upb_p300 cpout vdd pmos_lvt l=20n nfin=12
Nld_p300 cpout dn_p300 cpout 0 nmos_lvt l=20n nfin=9
Nldb_p300 cpout dnb_p300 cpout 0 nmos_lvt l=20n nfin=9
Xok_p300 0 vdd ok_p300 okl_p300 INVx1_ASAP7_75t_L

* fb 1000 ps from ref, from a kit inverter as the swallow output
Rref_p1000 refsrc ref_p1000 50
Vfb_p1000 fbsrc_p1000 0 pulse({vdd} 0 3000p 20p 20p 1.98n 4n)
Rfb_p1000 fbsrc_p1000 fbdrv_p1000 100
Xfbdrv_p1000 0 vdd fbdrv_p1000 fb_p1000 INVx1_ASAP7_75t_L
Xpfd_p1000 vdd 0 ref_p1000 fb_p1000 en up_p1000 upb_p1000 dn_p1000 dnb_p1000 ok_p1000 pfd
Nlu_p1000 cpout up_p1000 cpout vdd pmos_lvt l=20n nfin=12
Nlub_p1000 cpout upb_p1000 cpout vdd pmos_lvt l=20n nfin=12
Nld_p1000 cpout dn_p1000 cpout 0 nmos_lvt l=20n nfin=9
Nldb_p1000 cpout dnb_p1000 cpout 0 nmos_lvt l=20n nfin=9
Xok_p1000 0 vdd ok_p1000 okl_p1000 INVx1_ASAP7_75t_L

.tran 2p 22n 0 2p uic
.control
set num_threads=1
run
meas tran okmin_m1000 min v(ok_m1000) from=12n to=22n
meas tran okmax_m1000 max v(ok_m1000) from=12n to=22n
meas tran okmin_m300 min v(ok_m300) from=12n to=22n
meas tran okmax_m300 max v(ok_m300) from=12n to=22n
meas tran okmin_m100 min v(ok_m100) from=12n to=22n
meas tran okmax_m100 max v(ok_m100) from=12n to=22n
meas tran okmin_z min v(ok_z) from=12n to=22n
meas tran okmax_z max v(ok_z) from=12n to=22n
meas tran okmin_p100 min v(ok_p100) from=12n to=22n
meas tran okmax_p100 max v(ok_p100) from=12n to=22n
meas tran okmin_p300 min v(ok_p300) from=12n to=22n
meas tran okmax_p300 max v(ok_p300) from=12n to=22n
meas tran okmin_p1000 min v(ok_p1000) from=12n to=22n
meas tran okmax_p1000 max v(ok_p1000) from=12n to=22n
meas tran t_refs when v(xpfd_m300.refs)={vdd/2} rise=1 td=14n
meas tran t_refd when v(xpfd_m300.refd)={vdd/2} rise=1 td=14n
meas tran t_yd when v(xpfd_m300.yd)={vdd/2} fall=1 td=13n
meas tran t_db when v(xpfd_m300.db)={vdd/2} fall=1 td=13n
meas tran t_fbm when v(fb_m300)={vdd/2} rise=1 td=13n
meas tran t_refm when v(ref_m300)={vdd/2} rise=1 td=13n
meas tran t_yup when v(xpfd_p300.yu)={vdd/2} rise=1 td=14n
meas tran t_refp when v(ref_p300)={vdd/2} rise=1 td=14n
meas tran t_refdp when v(xpfd_p300.refd)={vdd/2} rise=1 td=14n
let delay_a_ps = (t_refd - t_refs)*1e12
let delay_b_ps = (t_db - t_yd)*1e12
let lead_threshold_ps = (t_db - t_fbm - (t_refs - t_refm))*1e12
let lag_threshold_ps = (t_refdp - t_refp - (t_yup - t_refp - 300p))*1e12
print delay_a_ps delay_b_ps lead_threshold_ps lag_threshold_ps
meas tran i_pfd avg i(Vsupply) from=10n to=22n
echo SIMULATION DONE
.endc

.subckt INVx1_ASAP7_75t_L VSS VDD A Y
*
* VSS VSS
* VDD VDD
* A A
* Y Y
*
*

N0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 nfin=3 $X=0.071 $Y=0.027
N1 N_M1_d N_M1_g VDD VDD pmos_lvt L=2e-08 nfin=3 $X=0.071 $Y=0.162


* .include "INVx1_ASAP7_75t_L.pex.sp.pxi"

* Start of included file INVx1_ASAP7_75t_L.pex.sp.pxi
x_PM_INVx1_ASAP7_75t_L%A vss A N_M0_g N_M1_g N_A_9 N_A_3 PM_INVx1_ASAP7_75t_L%A
x_PM_INVx1_ASAP7_75t_L%Y vss Y N_M0_d N_M1_d N_Y_11 N_Y_8 N_Y_7
+ PM_INVx1_ASAP7_75t_L%Y
cc_1 N_Y_11 N_A_9 0.00251825f $X=0.135 $Y=0.0795
cc_2 N_Y_8 N_A_3 0.0149941f $X=0.0935 $Y=0.2025
cc_3 N_Y_7 N_A_3 0.0621639f $X=0.0935 $Y=0.0675


* End of included file INVx1_ASAP7_75t_L.pex.sp.pxi
.ends
.subckt PM_INVx1_ASAP7_75t_L%A vss 22 10 16 9 3
c1 1 vss 0.00931856f $X=0.072 $Y=0.135
c2 3 vss 0.0887847f $X=0.081 $Y=0.0245
c3 4 vss 0.00717846f $X=0.027 $Y=0.036
c4 5 vss 0.00115785f $X=0.027 $Y=0.135
c5 6 vss 0.00717846f $X=0.027 $Y=0.234
c6 7 vss 0.00713519f $X=0.027 $Y=0.0855
c7 8 vss 0.00713519f $X=0.027 $Y=0.1845
c8 9 vss 0.00205968f $X=0.0412 $Y=0.135
r1 6 8 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08 $X=0.027
+ $Y=0.234 $X2=0.027 $Y2=0.1845
r2 4 7 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08 $X=0.027
+ $Y=0.036 $X2=0.027 $Y2=0.0855
r3 5 9 2.14265 $w=1.61579e-08 $l=1.42e-08 $layer=M1 $thickness=3.6e-08 $X=0.027
+ $Y=0.135 $X2=0.0412 $Y2=0.135
r4 5 7 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08 $X=0.027
+ $Y=0.135 $X2=0.027 $Y2=0.0855
r5 5 8 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08 $X=0.027
+ $Y=0.135 $X2=0.027 $Y2=0.1845
r6 23 24 2.97317 $w=1.3e-08 $l=1.28e-08 $layer=M1 $thickness=3.6e-08 $X=0.0512
+ $Y=0.135 $X2=0.064 $Y2=0.135
r7 22 23 0.991056 $w=1.3e-08 $l=4.2e-09 $layer=M1 $thickness=3.6e-08 $X=0.047
+ $Y=0.1365 $X2=0.0512 $Y2=0.135
r8 22 9 1.34084 $w=1.3e-08 $l=5.8e-09 $layer=M1 $thickness=3.6e-08 $X=0.047
+ $Y=0.1365 $X2=0.0412 $Y2=0.135
r9 20 24 19.3796 $a=3.24e-16 $layer=V0LIG $X=0.063 $Y=0.135 $X2=0.064 $Y2=0.135
r10 1 18 2.6116 $w=2.2e-08 $l=1e-08 $layer=LIG $thickness=4.8e-08 $X=0.072
+ $Y=0.135 $X2=0.082 $Y2=0.135
r11 1 20 4.98695 $w=1.60444e-08 $l=9e-09 $layer=LIG $thickness=4.8e-08 $X=0.072
+ $Y=0.135 $X2=0.063 $Y2=0.135
r12 16 15 14.6259 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08
+ $X=0.081 $Y=0.2025 $X2=0.081 $Y2=0.1595
r13 14 15 2.7211 $w=2.1e-08 $l=8e-09 $layer=Gate_1 $thickness=5.6e-08 $X=0.081
+ $Y=0.1515 $X2=0.081 $Y2=0.1595
r14 13 14 5.79936 $w=2.03333e-08 $l=1.65e-08 $layer=Gate_1 $thickness=5.6e-08
+ $X=0.081 $Y=0.135 $X2=0.081 $Y2=0.1515
r15 13 18 6.27904 $w=2.09e-08 $l=1e-09 $layer=Gate_1 $thickness=5.24e-08
+ $X=0.081 $Y=0.135 $X2=0.082 $Y2=0.135
r16 12 13 5.79936 $w=2.03333e-08 $l=1.65e-08 $layer=Gate_1 $thickness=5.6e-08
+ $X=0.081 $Y=0.1185 $X2=0.081 $Y2=0.135
r17 11 12 2.7211 $w=2.1e-08 $l=8e-09 $layer=Gate_1 $thickness=5.6e-08 $X=0.081
+ $Y=0.1105 $X2=0.081 $Y2=0.1185
r18 10 11 14.6259 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08
+ $X=0.081 $Y=0.0675 $X2=0.081 $Y2=0.1105
r19 10 3 14.6259 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08
+ $X=0.081 $Y=0.0675 $X2=0.081 $Y2=0.0245
.ends
.subckt PM_INVx1_ASAP7_75t_L%Y vss 17 13 25 11 8 7
c1 1 vss 0.00868151f $X=0.108 $Y=0.0675
c2 2 vss 0.00868152f $X=0.108 $Y=0.2025
c3 7 vss 0.0388431f $X=0.0935 $Y=0.0675
c4 8 vss 0.038846f $X=0.0935 $Y=0.2025
c5 9 vss 0.00593248f $X=0.0965 $Y=0.036
c6 10 vss 0.0059601f $X=0.135 $Y=0.234
c7 11 vss 0.00585736f $X=0.135 $Y=0.0795
r1 8 2 0.154321 $w=8.1e-08 $l=1.25e-08 $layer=P_src_drn $thickness=1e-09
+ $X=0.0935 $Y=0.2025 $X2=0.108 $Y2=0.2025
r2 25 8 0.0308642 $w=8.1e-08 $l=2.5e-09 $layer=P_src_drn $thickness=1e-09
+ $X=0.0906 $Y=0.2025 $X2=0.0935 $Y2=0.2025
r3 2 22 19.3796 $a=3.24e-16 $layer=V0LISD $X=0.108 $Y=0.2025 $X2=0.108 $Y2=0.234
r4 22 23 3.14806 $w=1.3e-08 $l=1.35e-08 $layer=M1 $thickness=3.6e-08 $X=0.108
+ $Y=0.234 $X2=0.1215 $Y2=0.234
r5 10 20 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08
+ $X=0.135 $Y=0.234 $X2=0.135 $Y2=0.1845
r6 10 23 1.96775 $w=1.63333e-08 $l=1.35e-08 $layer=M1 $thickness=3.6e-08
+ $X=0.135 $Y=0.234 $X2=0.1215 $Y2=0.234
r7 19 20 11.5429 $w=1.3e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08 $X=0.135
+ $Y=0.135 $X2=0.135 $Y2=0.1845
r8 18 19 3.38125 $w=1.3e-08 $l=1.45e-08 $layer=M1 $thickness=3.6e-08 $X=0.135
+ $Y=0.1205 $X2=0.135 $Y2=0.135
r9 17 18 1.39914 $w=1.3e-08 $l=6e-09 $layer=M1 $thickness=3.6e-08 $X=0.1355
+ $Y=0.1145 $X2=0.135 $Y2=0.1205
r10 17 11 8.16164 $w=1.3e-08 $l=3.5e-08 $layer=M1 $thickness=3.6e-08 $X=0.1355
+ $Y=0.1145 $X2=0.135 $Y2=0.0795
r11 11 16 8.96345 $w=1.40345e-08 $l=4.35e-08 $layer=M1 $thickness=3.6e-08
+ $X=0.135 $Y=0.0795 $X2=0.135 $Y2=0.036
r12 15 16 1.96775 $w=1.63333e-08 $l=1.35e-08 $layer=M1 $thickness=3.6e-08
+ $X=0.1215 $Y=0.036 $X2=0.135 $Y2=0.036
r13 14 15 3.14806 $w=1.3e-08 $l=1.35e-08 $layer=M1 $thickness=3.6e-08 $X=0.108
+ $Y=0.036 $X2=0.1215 $Y2=0.036
r14 9 14 2.68168 $w=1.3e-08 $l=1.15e-08 $layer=M1 $thickness=3.6e-08 $X=0.0965
+ $Y=0.036 $X2=0.108 $Y2=0.036
r15 1 14 19.3796 $a=3.24e-16 $layer=V0LISD $X=0.108 $Y=0.0675 $X2=0.108
+ $Y2=0.036
r16 7 1 0.154321 $w=8.1e-08 $l=1.25e-08 $layer=N_src_drn $thickness=1e-09
+ $X=0.0935 $Y=0.0675 $X2=0.108 $Y2=0.0675
r17 13 7 0.0308642 $w=8.1e-08 $l=2.5e-09 $layer=N_src_drn $thickness=1e-09
+ $X=0.0906 $Y=0.0675 $X2=0.0935 $Y2=0.0675
.ends

.end
