* Chopped StrongARM comparator
.subckt cmp vdd vss inp inn clk swap out

* clock and swap buffers
Npclkb clkb clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ light load on the logic's clock cell
Nnclkb clkb clk vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Npclki clki clkb vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ drives the tail and four reset gates with a sharp edge
Nnclki clki clkb vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same
Npswapb swapb swap vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ drives four switch gates
Nnswapb swapb swap vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* Swap switches
* With swap low inp reaches side a, whose decision sets out high. Every gate node carries one
* nmos and one pmos switch of each state, so the injected charge is the same on both sides.
Nnpa ga swapb inp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ inp to side a, swap low; two fins keep the pole with the gate load near 50 ps at ss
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
* The capacitors hold the gates during the decision, so that difference stays under a millivolt.
Cga ga vss {4f*cscale}
Cgb gb vss {4f*cscale}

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
Ntail tail clki vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ resolves within 0.2 ns at ss, the pair's eight instances share it

* latch and reset
Nnlata outa outb xa vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ as wide as one input instance, so the latch adds little offset
Nnlatb outb outa xb vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nplata outa outb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nplatb outb outa vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nprsta outa clki vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ reset within the 8 ns low phase, minimum for the least kickback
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
Cw2 clki vss {cwire}
Cw3 swapb vss {cwire}
Cw4 ga vss {cwire}
Cw5 gb vss {cwire}
Cw6 tail vss {cwire}
Cw7 xa vss {cwire}
Cw8 xb vss {cwire}
Cw9 outa vss {cwire}
Cw10 outb vss {cwire}
Cw11 q vss {cwire}
Cw12 qb vss {cwire}
Cw13 sq vss {cwire}
Cw14 sqb vss {cwire}
Cw15 qdum vss {cwire}
Cw16 ia vss {cwire}
Cw17 ib vss {cwire}
Cw18 sa vss {cwire}
Cw19 sb vss {cwire}
.ends cmp
