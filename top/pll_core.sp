* Synthesizer core
.subckt pll_core vdd vss ref_in clk_out bias_en pfd_en preset presetb drive boost rstb
+ r0 r1 g0 g1 g2 g3 b0 b1 b2 b3 b4 s0 s1 s2 t0 t1 t2 t3 t4 t5 t6 t7 t8 phase_ok vctrl

* The bias, ring, prescaler and buffer come first and in the oscillator bench's order.
* ngspice draws each device's threshold offset in netlist order, so they get the same
* offsets here as in the ring runs that set the loop's codes and vctrl.

* bias
xbias vdd vss bias_en vbn vbp vmid bias

* oscillator
xring vdd vss vctrl vmidf vbnf vbp r0 r1 b0 b1 b2 b3 b4 ck ring

* prescaler
xpresc vdd vss ck mc pout presc

* output
xbuf vdd vss ck clk_out t0 t1 t2 t3 t4 t5 t6 t7 t8 outbuf

* detector, pump and filter
xpfd vdd vss ref_in fdiv pfd_en up upb dn dnb phase_ok pfd
xcp vdd vss up upb dn dnb vbn r0 r1 g0 g1 g2 g3 preset presetb drive vmid cpout c2 cp
xlpf vss cpout c2 vctrl lpf

* swallow counter
xswallow vdd vss pout rstb s0 s1 s2 mc fdiv swallow

* low-pass of the ring's bias lines, the pump keeps the unfiltered ones
* The low-pass comes last in every deck, so that every other block keeps the threshold
* offsets it draws without it. Six more draws ahead of the ring moved band 16 at tt from
* 3.36 to 2.51 GHz at seed 1. Its own offsets move no frequency, because its switches
* and pull-ups are off in operation.
xbfilt vdd vss preset presetb boost vbn vmid vbnf vmidf bfilt

* wire load
* The detector's and pump's outputs (up, upb, dn, dnb, phase_ok, cpout, c2) carry theirs
* inside those cells.
cw1 vbn vss {cwire}
cw2 vbp vss {cwire}
cw3 vmid vss {cwire}
cw4 fdiv vss {cwire}
cw11 vctrl vss {cwire}
cw12 ck vss {cwire}
cw13 mc vss {cwire}
cw14 pout vss {cwire}
cw15 vbnf vss {cwire}
cw16 vmidf vss {cwire}
.ends pll_core
