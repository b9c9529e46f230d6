* Chopped StrongARM comparator
.subckt cmp vdd vss inp inn clk swap out

* Evaluation until decided
* The StrongARM resets as soon as its decision has reached the latch, and stays reset until the
* next clock rise, while the latch holds out for the logic. The reset kick then falls right after
* the decision's own kick, and both have 16 ns to decay on det and ref before the next decision,
* not the 8 ns of the clock's low phase.
Npclkb clkb clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ clears the done latch while the clock is low
Nnclkb clkb clk vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Npval1 valid sa vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ nand of the set inputs, high once either falls
Npval2 valid sb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nnval1 valid sa sval vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nnval2 sval sb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Npdone1 pdone doneb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ done, nor of doneb and clkb
Npdone2 done clkb pdone vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nndone1 done doneb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nndone2 done clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Npdoneb1 pdoneb done vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ doneb, nor of done and valid
Npdoneb2 doneb valid pdoneb vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nndoneb1 doneb done vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nndoneb2 doneb valid vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nppul1 pulseb clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ nand of the clock and doneb
Nppul2 pulseb doneb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nnpul1 pulseb clk spul vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same, two in series
Nnpul2 spul doneb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Npclki clki pulseb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ drives the tail and four reset gates with a sharp edge
Nnclki clki pulseb vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same

* swap buffer
Npswapb swapb swap vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ drives four switch gates
Nnswapb swapb swap vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* Swap switches
* With swap low inp reaches side a, whose decision sets out high. Every gate node carries one
* nmos and one pmos switch of each state, so the injected charge is the same on both sides.
Nnpa ga swapb inp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ inp to side a, swap low, two fins so the gate capacitor follows within the 8 ns before a decision
Nppa ga swap inp vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nnnb gb swapb inn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ inn to side b, swap low
Nppnb gb swap inn vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nnna ga swap inn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ inn to side a, swap high
Nppna ga swapb inn vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nnpb gb swap inp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ inp to side b, swap high
Nppb gb swapb inp vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* Gate capacitors
* The clock edge kicks the gates through the pair's gate-source capacitance while the switches
* recover them, and the switches' on-resistance differs with their thresholds and swap state.
* The capacitors hold the gates during the decision, so that difference hardly moves the trip point.
Cga ga vss {8f*cscale}
Cgb gb vss {8f*cscale}

* Input pair
* Each side is four separate instances, because every instance draws its own threshold whatever
* its size, and four draws halve the pair's offset.
Nina1 xa ga tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ one of four, two fins for gain over the latch
Nina2 xa ga tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nina3 xa ga tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nina4 xa ga tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Ninb1 xb gb tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Ninb2 xb gb tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Ninb3 xb gb tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Ninb4 xb gb tail vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Ntail tail clki vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four fins for the eight instances of the pair

* latch and reset
Nnlata outa outb xa vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ as wide as one input instance
Nnlatb outb outa xb vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nplata outa outb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nplatb outb outa vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nprsta outa clki vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ minimum for the least kickback, the reset has 16 ns
Nprstb outb clki vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nprstxa xa clki vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same, clears the pair's drains so no decision is remembered
Nprstxb xb clki vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* Output buffers
* Each StrongARM output drives a buffer whose input is in the same state in every reset, because
* the latch's gates load outa and outb by its held state and made a hysteresis of half a millivolt.
Npbufa ia outa vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ light and equal load on outa
Nnbufa ia outa vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Npbufb ib outb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nnbufb ib outb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Npseta sa ia vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static set input of the latch
Nnseta sa ia vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Npsetb sb ib vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nnsetb sb ib vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* Set-reset latch
* Both set inputs are high in reset, which the two nand gates hold as the last decision.
Npq1 q sa vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static latch
Npq2 q qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nnq1 q sa sq vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nnq2 sq qb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Npqb1 qb sb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Npqb2 qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nnqb1 qb sb sqb vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nnqb2 sqb q vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* output, with a dummy on q to match the load on qb
Npout out qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ drives the wire to the logic's flip-flop
Nnout out qb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Npdum qdum q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ load of the output inverter on q
Nndum qdum q vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* wire load
Cw1 clkb vss {cwire}
Cw2 valid vss {cwire}
Cw3 sval vss {cwire}
Cw4 done vss {cwire}
Cw5 doneb vss {cwire}
Cw6 pdone vss {cwire}
Cw7 pdoneb vss {cwire}
Cw8 pulseb vss {cwire}
Cw9 spul vss {cwire}
Cw10 clki vss {cwire}
Cw11 swapb vss {cwire}
Cw12 ga vss {cwire}
Cw13 gb vss {cwire}
Cw14 tail vss {cwire}
Cw15 xa vss {cwire}
Cw16 xb vss {cwire}
Cw17 outa vss {cwire}
Cw18 outb vss {cwire}
Cw19 q vss {cwire}
Cw20 qb vss {cwire}
Cw21 sq vss {cwire}
Cw22 sqb vss {cwire}
Cw23 qdum vss {cwire}
Cw24 ia vss {cwire}
Cw25 ib vss {cwire}
Cw26 sa vss {cwire}
Cw27 sb vss {cwire}
.ends cmp
