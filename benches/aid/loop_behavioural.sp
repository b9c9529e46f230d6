Behavioural loop at the design point
* Ideal blocks for the loop design only: the IP's blocks are in cells/.

.param vdd=0.7 rscale=1 cscale=1
.param ndiv=16 icp=40u kvco=1.0g f0=4.0g v0=0.4 fref=250meg tstep=300n dphase=50p

* reference with a 50 ps step
vref refa 0 pulse(0 {vdd} 0 30p 30p {0.5/fref-30p} {1/fref})
vrefb refb 0 pulse(0 {vdd} {dphase} 30p 30p {0.5/fref-30p} {1/fref})
bref ref 0 v = v(refa)*(time < tstep) + v(refb)*(time >= tstep)

* oscillator phase in radians and the divider
bphase 0 phi i = 6.283185*({f0} + {kvco}*(v(vctrl) - {v0}))
cphase phi 0 1 ic=0
bdiv fb 0 v = {vdd}*0.5*(1 + tanh(40*sin(v(phi)/{ndiv} + 1.0)))

* three-state detector
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4)
aupff one refd nul rstd up upb dff
adnff one fbd nul rstd dn dnb dff
.model dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
aone one pullup
.model pullup d_pullup
anul nul pulldown
.model pulldown d_pulldown
aand [up dn] rst and
.model and d_and(rise_delay=30p fall_delay=30p)
adel rst rstd buf
.model buf d_buffer(rise_delay=20p fall_delay=20p)
aout [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)

* pump and third-order filter
bpump 0 cp i = {icp}*(v(upa) - v(dna))/{vdd}
c1 cp 0 {0.56p*cscale}
r2 cp c2 {13.2k*rscale}
c2 c2 0 {10.9p*cscale}
r3 cp vctrl {18.9k*rscale}
c3 vctrl 0 {0.11p*cscale}

.ic v(cp)=0.4 v(c2)=0.4 v(vctrl)=0.4
.tran 2p 600n 0 5p uic
.control
set wr_singlescale
run
wrdata loop_behavioural.txt v(vctrl) v(ref) v(fb)
meas tran vctrl_end avg v(vctrl) from=560n to=600n
meas tran vctrl_ripple pp v(vctrl) from=580n to=600n
echo SIMULATION DONE
.endc
.end
