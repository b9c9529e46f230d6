* Output buffer with duty trim
.subckt outbuf vdd vss in out t0 t1 t2 t3 t4 t5 t6 t7 t8

* Invert the trim and sign bits
Nnot0 t0_b t0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Npnot0 t0_b t0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Nnot1 t1_b t1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Npnot1 t1_b t1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Nnot2 t2_b t2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Npnot2 t2_b t2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Nnot3 t3_b t3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Npnot3 t3_b t3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Nnot4 t4_b t4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Npnot4 t4_b t4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Nnot5 t5_b t5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Npnot5 t5_b t5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Nnot6 t6_b t6 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Npnot6 t6_b t6 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Nnot7 t7_b t7 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Npnot7 t7_b t7 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Nnot8 t8_b t8 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size
Npnot8 t8_b t8 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static level, minimum size

* Pull-down legs on odd stages and pull-up legs on even stages move the rising edge
* at out, and t8 high hands the trim to the legs of the other type, which move the
* falling edge. Each leg puts its trim device at the stage node, so that code 0 loads
* the node the same way for either sign. The legs shift each stage's switching point,
* and a leg's weight grows with the code's other legs, because their slower edges
* amplify the shift. The bit sizes are therefore set from the code sweep at ss, so that
* each carry with the upper bits clear steps forward by less than 0.7 ps there, and they
* are not binary in fins. Carries with the upper bits set still step from -0.3 to 2.2 ps
* at ss.

* Trim bits 0 to 2 on the input stage
Nmain1 stage1 in vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ 1.4 fF on the ring's tap at tt, legs included
Npmain1 stage1 in vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ 1.4 fF on the ring's tap at tt, legs included
Nntrim1_0 stage1 t0 leg1_0_na vss nmos_lvt l=80n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ long devices for a step of about 0.2 ps at ss
Nnsign1_0 leg1_0_na t8_b leg1_0_nb vss nmos_lvt l=80n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ long devices for a step of about 0.2 ps at ss
Nndrive1_0 leg1_0_nb in vss vss nmos_lvt l=80n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ long devices for a step of about 0.2 ps at ss
Nptrim1_0 stage1 t0_b leg1_0_pa vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ long trim and sign for the smallest step
Npsign1_0 leg1_0_pa t8_b leg1_0_pb vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ long trim and sign for the smallest step
Npdrive1_0 leg1_0_pb in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ long trim and sign for the smallest step
Nntrim1_1 stage1 t1 leg1_1_na vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ bit 1 weight at ss, long trim and sign
Nnsign1_1 leg1_1_na t8_b leg1_1_nb vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ bit 1 weight at ss, long trim and sign
Nndrive1_1 leg1_1_nb in vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ bit 1 weight at ss
Nptrim1_1 stage1 t1_b leg1_1_pa vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ bit 1 weight at ss
Npsign1_1 leg1_1_pa t8_b leg1_1_pb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ bit 1 weight at ss
Npdrive1_1 leg1_1_pb in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ bit 1 weight at ss
Nntrim1_2 stage1 t2 leg1_2_na vss nmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ bit 2 weight at ss, long trim and sign
Nnsign1_2 leg1_2_na t8_b leg1_2_nb vss nmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ bit 2 weight at ss, long trim and sign
Nndrive1_2 leg1_2_nb in vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ bit 2 weight at ss
Nptrim1_2 stage1 t2_b leg1_2_pa vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ bit 2 weight at ss
Npsign1_2 leg1_2_pa t8_b leg1_2_pb vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ bit 2 weight at ss
Npdrive1_2 leg1_2_pb in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ bit 2 weight at ss

* Trim bits 3 and 4
Nmain2 stage2 stage1 vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ 70 V/ns at ss into the bit 5 stage
Npmain2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ 70 V/ns at ss into the bit 5 stage
Nntrim2_3 stage2 t3 leg2_3_na vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ bit 3 weight, set for the carry at ss
Nnsign2_3 leg2_3_na t8 leg2_3_nb vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ bit 3 weight, set for the carry at ss
Nndrive2_3 leg2_3_nb stage1 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ bit 3 weight, set for the carry at ss
Nptrim2_3 stage2 t3_b leg2_3_pa vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ bit 3 weight, set for the carry at ss
Npsign2_3 leg2_3_pa t8 leg2_3_pb vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ bit 3 weight, set for the carry at ss
Npdrive2_3 leg2_3_pb stage1 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ bit 3 weight, set for the carry at ss
Nntrim2_4 stage2 t4 leg2_4_na vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ bit 4 weight, set for the carry at ss
Nnsign2_4 leg2_4_na t8 leg2_4_nb vss nmos_lvt l=20n nfin=5 delvtrand={agauss(0,vtsigma,1)} $ bit 4 weight, set for the carry at ss
Nndrive2_4 leg2_4_nb stage1 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ bit 4 weight, set for the carry at ss
Nptrim2_4 stage2 t4_b leg2_4_pa vdd pmos_lvt l=20n nfin=9 delvtrand={agauss(0,vtsigma,1)} $ bit 4 weight, set for the carry at ss
Npsign2_4 leg2_4_pa t8 leg2_4_pb vdd pmos_lvt l=20n nfin=9 delvtrand={agauss(0,vtsigma,1)} $ bit 4 weight, set for the carry at ss
Npdrive2_4 leg2_4_pb stage1 vdd vdd pmos_lvt l=20n nfin=9 delvtrand={agauss(0,vtsigma,1)} $ bit 4 weight, set for the carry at ss

* No stage in the clock path is a minimum device, because a one-fin stage at 4 GHz
* adds its own flicker jitter.

* Trim bit 5
Nmain3 stage3 stage2 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four times the minimum, so the stage's flicker falls and its edges stay sharp at ss
Npmain3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four times the minimum, so the stage's flicker falls and its edges stay sharp at ss
Nntrim3_5 stage3 t5 leg3_5_na vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ bit 5 weight, set for the carry at ss
Nnsign3_5 leg3_5_na t8_b leg3_5_nb vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ bit 5 weight, set for the carry at ss
Nndrive3_5 leg3_5_nb stage2 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ bit 5 weight, set for the carry at ss
Nptrim3_5 stage3 t5_b leg3_5_pa vdd pmos_lvt l=20n nfin=7 delvtrand={agauss(0,vtsigma,1)} $ bit 5 weight, set for the carry at ss
Npsign3_5 leg3_5_pa t8_b leg3_5_pb vdd pmos_lvt l=20n nfin=7 delvtrand={agauss(0,vtsigma,1)} $ bit 5 weight, set for the carry at ss
Npdrive3_5 leg3_5_pb stage2 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ bit 5 weight, set for the carry at ss

* Trim bit 6
Nmain4 stage4 stage3 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four times the minimum, so the stage's flicker falls and its edges stay sharp at ss
Npmain4 stage4 stage3 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four times the minimum, so the stage's flicker falls and its edges stay sharp at ss
Nntrim4_6 stage4 t6 leg4_6_na vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ bit 6 weight, set for the carry at ss
Nnsign4_6 leg4_6_na t8 leg4_6_nb vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ bit 6 weight, set for the carry at ss
Nndrive4_6 leg4_6_nb stage3 vss vss nmos_lvt l=20n nfin=13 delvtrand={agauss(0,vtsigma,1)} $ bit 6 weight, set for the carry at ss
Nptrim4_6 stage4 t6_b leg4_6_pa vdd pmos_lvt l=20n nfin=18 delvtrand={agauss(0,vtsigma,1)} $ bit 6 weight, set for the carry at ss
Npsign4_6 leg4_6_pa t8 leg4_6_pb vdd pmos_lvt l=20n nfin=18 delvtrand={agauss(0,vtsigma,1)} $ bit 6 weight, set for the carry at ss
Npdrive4_6 leg4_6_pb stage3 vdd vdd pmos_lvt l=20n nfin=22 delvtrand={agauss(0,vtsigma,1)} $ bit 6 weight, set for the carry at ss

* Trim bit 7, first half
Nmain5 stage5 stage4 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four times the minimum, so the stage's flicker falls and its edges stay sharp at ss
Npmain5 stage5 stage4 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four times the minimum, so the stage's flicker falls and its edges stay sharp at ss
Nntrim5_7 stage5 t7 leg5_7_na vss nmos_lvt l=20n nfin=15 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss
Nnsign5_7 leg5_7_na t8_b leg5_7_nb vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss
Nndrive5_7 leg5_7_nb stage4 vss vss nmos_lvt l=20n nfin=17 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss
Nptrim5_7 stage5 t7_b leg5_7_pa vdd pmos_lvt l=20n nfin=14 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss
Npsign5_7 leg5_7_pa t8_b leg5_7_pb vdd pmos_lvt l=20n nfin=14 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss
Npdrive5_7 leg5_7_pb stage4 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss

* Trim bit 7, second half
Nmain6 stage6 stage5 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four times the minimum, so the stage's flicker falls and its edges stay sharp at ss
Npmain6 stage6 stage5 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four times the minimum, so the stage's flicker falls and its edges stay sharp at ss
Nntrim6_7 stage6 t7 leg6_7_na vss nmos_lvt l=20n nfin=14 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss
Nnsign6_7 leg6_7_na t8 leg6_7_nb vss nmos_lvt l=20n nfin=14 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss
Nndrive6_7 leg6_7_nb stage5 vss vss nmos_lvt l=20n nfin=18 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss
Nptrim6_7 stage6 t7_b leg6_7_pa vdd pmos_lvt l=20n nfin=15 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss
Npsign6_7 leg6_7_pa t8 leg6_7_pb vdd pmos_lvt l=20n nfin=15 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss
Npdrive6_7 leg6_7_pb stage5 vdd vdd pmos_lvt l=20n nfin=17 delvtrand={agauss(0,vtsigma,1)} $ half of bit 7, set for the carry from 127 at ss

* Drive the serializer pin
Nnpre predrive stage6 vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ fanout of 3 into the output stage
Nppre predrive stage6 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ fanout of 3 into the output stage
Nnout out predrive vss vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,vtsigma,1)} $ 24 V/ns at ss into the BUFx16f input and 20 fF of wire
Npout out predrive vdd vdd pmos_lvt l=20n nfin=28 delvtrand={agauss(0,vtsigma,1)} $ four more fins than the pull-down for equal edges

* Wire load
Cw0 t0_b vss {cwire}
Cw1 t1_b vss {cwire}
Cw2 t2_b vss {cwire}
Cw3 t3_b vss {cwire}
Cw4 t4_b vss {cwire}
Cw5 t5_b vss {cwire}
Cw6 t6_b vss {cwire}
Cw7 t7_b vss {cwire}
Cw8 t8_b vss {cwire}
Cw9 stage1 vss {cwire}
Cw10 leg1_0_na vss {cwire}
Cw11 leg1_0_nb vss {cwire}
Cw12 leg1_0_pa vss {cwire}
Cw13 leg1_0_pb vss {cwire}
Cw14 leg1_1_na vss {cwire}
Cw15 leg1_1_nb vss {cwire}
Cw16 leg1_1_pa vss {cwire}
Cw17 leg1_1_pb vss {cwire}
Cw18 leg1_2_na vss {cwire}
Cw19 leg1_2_nb vss {cwire}
Cw20 leg1_2_pa vss {cwire}
Cw21 leg1_2_pb vss {cwire}
Cw22 stage2 vss {cwire}
Cw23 leg2_3_na vss {cwire}
Cw24 leg2_3_nb vss {cwire}
Cw25 leg2_3_pa vss {cwire}
Cw26 leg2_3_pb vss {cwire}
Cw27 leg2_4_na vss {cwire}
Cw28 leg2_4_nb vss {cwire}
Cw29 leg2_4_pa vss {cwire}
Cw30 leg2_4_pb vss {cwire}
Cw31 stage3 vss {cwire}
Cw32 leg3_5_na vss {cwire}
Cw33 leg3_5_nb vss {cwire}
Cw34 leg3_5_pa vss {cwire}
Cw35 leg3_5_pb vss {cwire}
Cw36 stage4 vss {cwire}
Cw37 leg4_6_na vss {cwire}
Cw38 leg4_6_nb vss {cwire}
Cw39 leg4_6_pa vss {cwire}
Cw40 leg4_6_pb vss {cwire}
Cw41 stage5 vss {cwire}
Cw42 leg5_7_na vss {cwire}
Cw43 leg5_7_nb vss {cwire}
Cw44 leg5_7_pa vss {cwire}
Cw45 leg5_7_pb vss {cwire}
Cw46 stage6 vss {cwire}
Cw47 leg6_7_na vss {cwire}
Cw48 leg6_7_nb vss {cwire}
Cw49 leg6_7_pa vss {cwire}
Cw50 leg6_7_pb vss {cwire}
Cw51 predrive vss {cwire}
.ends outbuf

