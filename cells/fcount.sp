* Fast counter on the ring tap
.subckt fcount vdd vss tap en clr busy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 slow

* tap input and clock buffer
Np1 tb tap vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ two fins a side, a small load on the ring's tap that still drives the clock buffer
Nn1 tb tap vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np2 ck tb vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ drives 25 clock fins of four flip-flops and the latch at the tap rate
Nn2 ck tb vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ same

* enable retimed by two flip-flops, each inverting
Np3 ur1 en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ one fin, its data changes once a window, so only the clocked nodes run fast
Np4 ar1 ck ur1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn3 ar1 en vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np5 br1 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn4 br1 ar1 dr1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn5 dr1 ck vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np6 en1 br1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn6 en1 br1 er1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn7 er1 ck vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

Np7 ur2 en1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np8 ar2 ck ur2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn8 ar2 en1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np9 br2 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn9 br2 ar2 dr2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn10 dr2 ck vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np10 enr br2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn11 enr br2 er2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn12 er2 ck vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* retimed enable, its complement and busy
Np11 enrb enr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ two loads
Nn13 enrb enr vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np12 busy enrb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ drives the logic's kit synchroniser through its wire
Nn14 busy enrb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* clear, buffered for the eleven NOR gates
Np13 clrb clr vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ drives bit 0's clear pair and one inverter
Nn15 clrb clr vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np14 clri clrb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ eleven NOR inputs
Nn16 clri clrb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 0, x0' = l0 xor enr in the input stage, cleared through its middle node
* The input stage reads the latched l0, which holds still while the tap is high, because
* with x0 itself the low input node floated after each toggle, rose to 0.2 V and drained
* the middle node at ss.
Np15 f1 l0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ three-high stack charges within the low phase at ss
Np16 f1 enr vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np17 f2 l0b f1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np18 f2 enrb f1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np19 a0 ck f2 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn17 a0 l0 f3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ discharge only has to beat the next low phase
Nn18 f3 enr vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn19 a0 l0b f4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn20 f4 enrb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np20 b0 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ precharge within half a 5.5 GHz cycle
Np21 b0 clrb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ holds the middle node high while clr is high
Nn21 b0 a0 f5 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ three-high evaluate stack
Nn22 f5 clrb f6 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn23 f6 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np22 x0 b0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ drives the latch alone
Nn24 x0 b0 f7 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn25 f7 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 0 latched while the tap is low
* x0 sags by up to 0.15 V in the low phase at ss, from charge shared with its footer
* node, and can dip at a rising edge that keeps it high, so everything reads bit 0
* from this latch, which follows x0 only in the low phase.
Np23 k1 x0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ passes within a quarter of a 5.5 GHz cycle
Np24 l0b ck k1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn26 l0b tb k2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn27 k2 x0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np25 l0 l0b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ clock of bit 1, the input stage and the keeper
Nn28 l0 l0b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np26 k3 l0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ keeper, one fin
Np27 l0b tb k3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn29 l0b ck k4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn30 k4 l0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np28 q0 l0b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static output, read only after busy falls
Nn31 q0 l0b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 1, static master-slave toggle on the fall of the bit below, master cleared
* Bits 1 to 11 are static, because their clocks stop with the count, and the count must
* hold while busy is low for as long as the logic takes to read it.
Nn32 m1 l0 s1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ runs at half the tap rate at most, one fin suffices
Np29 m1 l0b s1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np30 g1 m1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np31 mb1 clri g1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn33 mb1 m1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn34 mb1 clri vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np32 h1 mb1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np33 m1 l0 h1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn35 m1 l0b j1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn36 j1 mb1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn37 s1 l0b mb1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np34 s1 l0 mb1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np35 t1 s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn38 t1 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np36 v1 t1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np37 s1 l0b v1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn39 s1 l0 w1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn40 w1 t1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np38 q1 t1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn41 q1 t1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 2
Nn42 m2 s1 s2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np39 m2 t1 s2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np40 g2 m2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np41 mb2 clri g2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn43 mb2 m2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn44 mb2 clri vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np42 h2 mb2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np43 m2 s1 h2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn45 m2 t1 j2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn46 j2 mb2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn47 s2 t1 mb2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np44 s2 s1 mb2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np45 t2 s2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn48 t2 s2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np46 v2 t2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np47 s2 t1 v2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn49 s2 s1 w2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn50 w2 t2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np48 q2 t2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn51 q2 t2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 3
Nn52 m3 s2 s3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np49 m3 t2 s3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np50 g3 m3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np51 mb3 clri g3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn53 mb3 m3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn54 mb3 clri vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np52 h3 mb3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np53 m3 s2 h3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn55 m3 t2 j3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn56 j3 mb3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn57 s3 t2 mb3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np54 s3 s2 mb3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np55 t3 s3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn58 t3 s3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np56 v3 t3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np57 s3 t2 v3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn59 s3 s2 w3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn60 w3 t3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np58 q3 t3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn61 q3 t3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 4
Nn62 m4 s3 s4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np59 m4 t3 s4 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np60 g4 m4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np61 mb4 clri g4 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn63 mb4 m4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn64 mb4 clri vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np62 h4 mb4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np63 m4 s3 h4 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn65 m4 t3 j4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn66 j4 mb4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn67 s4 t3 mb4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np64 s4 s3 mb4 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np65 t4 s4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn68 t4 s4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np66 v4 t4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np67 s4 t3 v4 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn69 s4 s3 w4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn70 w4 t4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np68 q4 t4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn71 q4 t4 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 5
Nn72 m5 s4 s5 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np69 m5 t4 s5 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np70 g5 m5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np71 mb5 clri g5 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn73 mb5 m5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn74 mb5 clri vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np72 h5 mb5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np73 m5 s4 h5 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn75 m5 t4 j5 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn76 j5 mb5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn77 s5 t4 mb5 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np74 s5 s4 mb5 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np75 t5 s5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn78 t5 s5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np76 v5 t5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np77 s5 t4 v5 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn79 s5 s4 w5 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn80 w5 t5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np78 q5 t5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn81 q5 t5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 6
Nn82 m6 s5 s6 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np79 m6 t5 s6 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np80 g6 m6 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np81 mb6 clri g6 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn83 mb6 m6 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn84 mb6 clri vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np82 h6 mb6 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np83 m6 s5 h6 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn85 m6 t5 j6 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn86 j6 mb6 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn87 s6 t5 mb6 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np84 s6 s5 mb6 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np85 t6 s6 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn88 t6 s6 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np86 v6 t6 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np87 s6 t5 v6 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn89 s6 s5 w6 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn90 w6 t6 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np88 q6 t6 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn91 q6 t6 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 7
Nn92 m7 s6 s7 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np89 m7 t6 s7 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np90 g7 m7 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np91 mb7 clri g7 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn93 mb7 m7 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn94 mb7 clri vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np92 h7 mb7 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np93 m7 s6 h7 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn95 m7 t6 j7 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn96 j7 mb7 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn97 s7 t6 mb7 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np94 s7 s6 mb7 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np95 t7 s7 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn98 t7 s7 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np96 v7 t7 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np97 s7 t6 v7 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn99 s7 s6 w7 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn100 w7 t7 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np98 q7 t7 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn101 q7 t7 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 8
Nn102 m8 s7 s8 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np99 m8 t7 s8 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np100 g8 m8 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np101 mb8 clri g8 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn103 mb8 m8 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn104 mb8 clri vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np102 h8 mb8 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np103 m8 s7 h8 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn105 m8 t7 j8 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn106 j8 mb8 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn107 s8 t7 mb8 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np104 s8 s7 mb8 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np105 t8 s8 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn108 t8 s8 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np106 v8 t8 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np107 s8 t7 v8 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn109 s8 s7 w8 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn110 w8 t8 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np108 q8 t8 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn111 q8 t8 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 9
Nn112 m9 s8 s9 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np109 m9 t8 s9 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np110 g9 m9 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np111 mb9 clri g9 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn113 mb9 m9 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn114 mb9 clri vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np112 h9 mb9 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np113 m9 s8 h9 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn115 m9 t8 j9 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn116 j9 mb9 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn117 s9 t8 mb9 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np114 s9 s8 mb9 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np115 t9 s9 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn118 t9 s9 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np116 v9 t9 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np117 s9 t8 v9 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn119 s9 s8 w9 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn120 w9 t9 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np118 q9 t9 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn121 q9 t9 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 10
Nn122 m10 s9 s10 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np119 m10 t9 s10 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np120 g10 m10 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np121 mb10 clri g10 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn123 mb10 m10 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn124 mb10 clri vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np122 h10 mb10 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np123 m10 s9 h10 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn125 m10 t9 j10 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn126 j10 mb10 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn127 s10 t9 mb10 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np124 s10 s9 mb10 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np125 t10 s10 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn128 t10 s10 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np126 v10 t10 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np127 s10 t9 v10 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn129 s10 s9 w10 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn130 w10 t10 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np128 q10 t10 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn131 q10 t10 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* bit 11
Nn132 m11 s10 s11 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np129 m11 t10 s11 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np130 g11 m11 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np131 mb11 clri g11 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn133 mb11 m11 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn134 mb11 clri vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np132 h11 mb11 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np133 m11 s10 h11 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn135 m11 t10 j11 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn136 j11 mb11 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn137 s11 t10 mb11 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np134 s11 s10 mb11 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np135 t11 s11 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn138 t11 s11 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np136 v11 t11 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np137 s11 t10 v11 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn139 s11 s10 w11 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn140 w11 t11 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np138 q11 t11 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn141 q11 t11 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* free-running divide by 16 for slow, ripple of inverting TSPC toggles
* Its nodes are dynamic, which holds because slow is only used while the tap runs.
Np139 uz0 y0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ three-high stack at the tap rate, as in the prescaler
Np140 az0 ck uz0 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn142 az0 y0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ discharge only has to beat the next low phase
Np141 bz0 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ precharge within half a 5.5 GHz cycle
Nn143 bz0 az0 dz0 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ evaluate stack
Nn144 dz0 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np142 y0 bz0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ drives its own input stage and the next stage's clock
Nn145 y0 ck ez0 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ clocked device at the output, so the output shares no charge in the low phase
Nn146 ez0 bz0 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

Np143 uz1 y1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ one fin from half the tap rate down
Np144 az1 y0 uz1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn147 az1 y1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np145 bz1 y0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn148 bz1 az1 dz1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn149 dz1 y0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np146 y1 bz1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn150 y1 y0 ez1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn151 ez1 bz1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

Np147 uz2 y2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np148 az2 y1 uz2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn152 az2 y2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np149 bz2 y1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn153 bz2 az2 dz2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn154 dz2 y1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np150 y2 bz2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn155 y2 y1 ez2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn156 ez2 bz2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

Np151 uz3 y3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np152 az3 y2 uz3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn157 az3 y3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np153 bz3 y2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn158 bz3 az3 dz3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn159 dz3 y2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np154 y3 bz3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn160 y3 y2 ez3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn161 ez3 bz3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

Np155 slow y3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ one fin, the logic samples it at the reference rate
Nn162 slow y3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

Cw1 tb vss {cwire}
Cw2 ck vss {cwire}
Cw3 ur1 vss {cwire}
Cw4 ar1 vss {cwire}
Cw5 br1 vss {cwire}
Cw6 dr1 vss {cwire}
Cw7 er1 vss {cwire}
Cw8 en1 vss {cwire}
Cw9 ur2 vss {cwire}
Cw10 ar2 vss {cwire}
Cw11 br2 vss {cwire}
Cw12 dr2 vss {cwire}
Cw13 er2 vss {cwire}
Cw14 enr vss {cwire}
Cw15 enrb vss {cwire}
Cw16 clrb vss {cwire}
Cw17 clri vss {cwire}
Cw18 f1 vss {cwire}
Cw19 f2 vss {cwire}
Cw20 f3 vss {cwire}
Cw21 f4 vss {cwire}
Cw22 f5 vss {cwire}
Cw23 f6 vss {cwire}
Cw24 f7 vss {cwire}
Cw25 a0 vss {cwire}
Cw26 b0 vss {cwire}
Cw27 x0 vss {cwire}
Cw28 k1 vss {cwire}
Cw29 k2 vss {cwire}
Cw30 k3 vss {cwire}
Cw31 k4 vss {cwire}
Cw32 l0 vss {cwire}
Cw33 l0b vss {cwire}
Cw34 m1 vss {cwire}
Cw35 mb1 vss {cwire}
Cw36 g1 vss {cwire}
Cw37 h1 vss {cwire}
Cw38 j1 vss {cwire}
Cw39 s1 vss {cwire}
Cw40 t1 vss {cwire}
Cw41 v1 vss {cwire}
Cw42 w1 vss {cwire}
Cw43 m2 vss {cwire}
Cw44 mb2 vss {cwire}
Cw45 g2 vss {cwire}
Cw46 h2 vss {cwire}
Cw47 j2 vss {cwire}
Cw48 s2 vss {cwire}
Cw49 t2 vss {cwire}
Cw50 v2 vss {cwire}
Cw51 w2 vss {cwire}
Cw52 m3 vss {cwire}
Cw53 mb3 vss {cwire}
Cw54 g3 vss {cwire}
Cw55 h3 vss {cwire}
Cw56 j3 vss {cwire}
Cw57 s3 vss {cwire}
Cw58 t3 vss {cwire}
Cw59 v3 vss {cwire}
Cw60 w3 vss {cwire}
Cw61 m4 vss {cwire}
Cw62 mb4 vss {cwire}
Cw63 g4 vss {cwire}
Cw64 h4 vss {cwire}
Cw65 j4 vss {cwire}
Cw66 s4 vss {cwire}
Cw67 t4 vss {cwire}
Cw68 v4 vss {cwire}
Cw69 w4 vss {cwire}
Cw70 m5 vss {cwire}
Cw71 mb5 vss {cwire}
Cw72 g5 vss {cwire}
Cw73 h5 vss {cwire}
Cw74 j5 vss {cwire}
Cw75 s5 vss {cwire}
Cw76 t5 vss {cwire}
Cw77 v5 vss {cwire}
Cw78 w5 vss {cwire}
Cw79 m6 vss {cwire}
Cw80 mb6 vss {cwire}
Cw81 g6 vss {cwire}
Cw82 h6 vss {cwire}
Cw83 j6 vss {cwire}
Cw84 s6 vss {cwire}
Cw85 t6 vss {cwire}
Cw86 v6 vss {cwire}
Cw87 w6 vss {cwire}
Cw88 m7 vss {cwire}
Cw89 mb7 vss {cwire}
Cw90 g7 vss {cwire}
Cw91 h7 vss {cwire}
Cw92 j7 vss {cwire}
Cw93 s7 vss {cwire}
Cw94 t7 vss {cwire}
Cw95 v7 vss {cwire}
Cw96 w7 vss {cwire}
Cw97 m8 vss {cwire}
Cw98 mb8 vss {cwire}
Cw99 g8 vss {cwire}
Cw100 h8 vss {cwire}
Cw101 j8 vss {cwire}
Cw102 s8 vss {cwire}
Cw103 t8 vss {cwire}
Cw104 v8 vss {cwire}
Cw105 w8 vss {cwire}
Cw106 m9 vss {cwire}
Cw107 mb9 vss {cwire}
Cw108 g9 vss {cwire}
Cw109 h9 vss {cwire}
Cw110 j9 vss {cwire}
Cw111 s9 vss {cwire}
Cw112 t9 vss {cwire}
Cw113 v9 vss {cwire}
Cw114 w9 vss {cwire}
Cw115 m10 vss {cwire}
Cw116 mb10 vss {cwire}
Cw117 g10 vss {cwire}
Cw118 h10 vss {cwire}
Cw119 j10 vss {cwire}
Cw120 s10 vss {cwire}
Cw121 t10 vss {cwire}
Cw122 v10 vss {cwire}
Cw123 w10 vss {cwire}
Cw124 m11 vss {cwire}
Cw125 mb11 vss {cwire}
Cw126 g11 vss {cwire}
Cw127 h11 vss {cwire}
Cw128 j11 vss {cwire}
Cw129 s11 vss {cwire}
Cw130 t11 vss {cwire}
Cw131 v11 vss {cwire}
Cw132 w11 vss {cwire}
Cw133 uz0 vss {cwire}
Cw134 az0 vss {cwire}
Cw135 bz0 vss {cwire}
Cw136 dz0 vss {cwire}
Cw137 ez0 vss {cwire}
Cw138 y0 vss {cwire}
Cw139 uz1 vss {cwire}
Cw140 az1 vss {cwire}
Cw141 bz1 vss {cwire}
Cw142 dz1 vss {cwire}
Cw143 ez1 vss {cwire}
Cw144 y1 vss {cwire}
Cw145 uz2 vss {cwire}
Cw146 az2 vss {cwire}
Cw147 bz2 vss {cwire}
Cw148 dz2 vss {cwire}
Cw149 ez2 vss {cwire}
Cw150 y2 vss {cwire}
Cw151 uz3 vss {cwire}
Cw152 az3 vss {cwire}
Cw153 bz3 vss {cwire}
Cw154 dz3 vss {cwire}
Cw155 ez3 vss {cwire}
Cw156 y3 vss {cwire}
.ends fcount
