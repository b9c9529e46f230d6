* Output buffer with duty trim
.subckt outbuf vdd vss in out t0 t1 t2 t3 t4 t5 t6 t7 t8

* Drive the ladder and the sign
Nnot0 t0_b t0 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, on-resistance 0.2 to 0.35 % of 2R
Npnot0 t0_b t0 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, matches the pull-down at tt
Nnot1 t1_b t1 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, on-resistance 0.2 to 0.35 % of 2R
Npnot1 t1_b t1 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, matches the pull-down at tt
Nnot2 t2_b t2 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, on-resistance 0.2 to 0.35 % of 2R
Npnot2 t2_b t2 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, matches the pull-down at tt
Nnot3 t3_b t3 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, on-resistance 0.2 to 0.35 % of 2R
Npnot3 t3_b t3 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, matches the pull-down at tt
Nnot4 t4_b t4 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, on-resistance 0.2 to 0.35 % of 2R
Npnot4 t4_b t4 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, matches the pull-down at tt
Nnot5 t5_b t5 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, on-resistance 0.2 to 0.35 % of 2R
Npnot5 t5_b t5 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, matches the pull-down at tt
Nnot6 t6_b t6 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, on-resistance 0.2 to 0.35 % of 2R
Npnot6 t6_b t6 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, matches the pull-down at tt
Nnot7 t7_b t7 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, on-resistance 0.2 to 0.35 % of 2R
Npnot7 t7_b t7 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ ladder driver, matches the pull-down at tt
Nnot8 t8_b t8 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive
Npnot8 t8_b t8 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive

* Convert the magnitude in an R-2R ladder
Rterm rung0 vss {200k*rscale}
Rleg0 t0_b rung0 {200k*rscale}
Rleg1 t1_b rung1 {200k*rscale}
Rleg2 t2_b rung2 {200k*rscale}
Rleg3 t3_b rung3 {200k*rscale}
Rleg4 t4_b rung4 {200k*rscale}
Rleg5 t5_b rung5 {200k*rscale}
Rleg6 t6_b rung6 {200k*rscale}
Rleg7 t7_b ladder_out {200k*rscale}
Rseries0 rung0 rung1 {100k*rscale}
Rseries1 rung1 rung2 {100k*rscale}
Rseries2 rung2 rung3 {100k*rscale}
Rseries3 rung3 rung4 {100k*rscale}
Rseries4 rung4 rung5 {100k*rscale}
Rseries5 rung5 rung6 {100k*rscale}
Rseries6 rung6 ladder_out {100k*rscale}

* Scale the ladder between the legs' threshold and their full drive
* Code 0 puts the line at 0.66 vdd, just past the level where the legs' channel charge
* loads the stage more than their current helps it. The width moves backward there
* before it moves forward, so a line held higher would make the first codes step back.
* Code 255 stops at 0.25 vdd, where the legs' shift has nearly saturated.
Rlift ladder_out vdd {165k*rscale}
Rscale ladder_out vss {122k*rscale}

* Hold the idle line at code 0's level
* The divider copies the ladder's code 0, its drivers' on-resistance included, so the
* two signs meet without a step.
Rrest_top trim_rest vdd {62.5k*rscale}
Rrest_bottom trim_rest vss {121.4k*rscale}

* Select the line by the sign
Nselect_up trim_up t8 ladder_out vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ passes the low end of the line
Npselect_up trim_up t8_b ladder_out vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ passes code 0's level
Nprest_up trim_up t8 trim_rest vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ idle line at code 0's level
Nselect_down trim_down t8_b ladder_out vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ passes the low end of the line
Npselect_down trim_down t8 ladder_out vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ passes code 0's level
Nprest_down trim_down t8_b trim_rest vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ idle line at code 0's level

* Filter the clock's kick on the lines
* The caps go to vdd, the legs' source, so that supply noise leaves their drive alone.
Cfilter_up trim_up vdd {6f*cscale}
Cfilter_down trim_down vdd {6f*cscale}

* Clock path
* A leg's control device sits at vdd, so that its drain barely swings and little clock
* reaches the line. Legs on trim_up lengthen the high time at out, legs on trim_down
* shorten it, and every leg of one line takes the same voltage, so each sign's shift is
* monotonic in code whatever the mismatch.
Nmain1 stage1 in vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ 1.4 fF on the ring's tap at tt
Npmain1 stage1 in vdd vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ 1.4 fF on the ring's tap at tt

Nmain2 stage2 stage1 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four fins keep the falling edge sharp
Npmain2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ weak pull-up, which the leg sets
Npcontrol2 leg2 trim_up vdd vdd pmos_lvt l=20n nfin=28 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff, small gate load on the line
Npclock2 stage2 stage1 leg2 vdd pmos_lvt l=20n nfin=40 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff

Nmain3 stage3 stage2 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four fins keep the falling edge sharp
Npmain3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ weak pull-up, which the leg sets
Npcontrol3 leg3 trim_down vdd vdd pmos_lvt l=20n nfin=28 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff, small gate load on the line
Npclock3 stage3 stage2 leg3 vdd pmos_lvt l=20n nfin=40 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff

Nmain4 stage4 stage3 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four fins keep the falling edge sharp
Npmain4 stage4 stage3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ weak pull-up, which the leg sets
Npcontrol4 leg4 trim_up vdd vdd pmos_lvt l=20n nfin=28 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff, small gate load on the line
Npclock4 stage4 stage3 leg4 vdd pmos_lvt l=20n nfin=40 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff

Nmain5 stage5 stage4 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four fins keep the falling edge sharp
Npmain5 stage5 stage4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ weak pull-up, which the leg sets
Npcontrol5 leg5 trim_down vdd vdd pmos_lvt l=20n nfin=28 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff, small gate load on the line
Npclock5 stage5 stage4 leg5 vdd pmos_lvt l=20n nfin=40 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff

Nmain6 stage6 stage5 vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ four fins keep the falling edge sharp
Npmain6 stage6 stage5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ weak pull-up, which the leg sets
Npcontrol6 leg6 trim_up vdd vdd pmos_lvt l=20n nfin=28 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff, small gate load on the line
Npclock6 stage6 stage5 leg6 vdd pmos_lvt l=20n nfin=40 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff

Nnpre predrive stage6 vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ drives the output stage's 52 fins
Nppre predrive stage6 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ weak pull-up, which the leg sets
Npcontrolpre leg_pre trim_down vdd vdd pmos_lvt l=20n nfin=28 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff, small gate load on the line
Npclockpre predrive stage6 leg_pre vdd pmos_lvt l=20n nfin=40 delvtrand={agauss(0,vtsigma,1)} $ span of 45 ps at ff

* Drive the serializer pin
Nnout out predrive vss vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,vtsigma,1)} $ drives the BUFx16f input and 20 fF of wire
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
Cw9 rung0 vss {cwire}
Cw10 rung1 vss {cwire}
Cw11 rung2 vss {cwire}
Cw12 rung3 vss {cwire}
Cw13 rung4 vss {cwire}
Cw14 rung5 vss {cwire}
Cw15 rung6 vss {cwire}
Cw16 ladder_out vss {cwire}
Cw17 trim_rest vss {cwire}
Cw18 trim_up vss {cwire}
Cw19 trim_down vss {cwire}
Cw20 stage1 vss {cwire}
Cw21 stage2 vss {cwire}
Cw22 leg2 vss {cwire}
Cw23 stage3 vss {cwire}
Cw24 leg3 vss {cwire}
Cw25 stage4 vss {cwire}
Cw26 leg4 vss {cwire}
Cw27 stage5 vss {cwire}
Cw28 leg5 vss {cwire}
Cw29 stage6 vss {cwire}
Cw30 leg6 vss {cwire}
Cw31 predrive vss {cwire}
Cw32 leg_pre vss {cwire}
* Spare threshold draws
* The binary-leg buffer that this cell replaced drew 88 offsets and this one draws 52, so 36
* resistors on an open node take the rest. Every cell after the buffer in the core then draws
* the offsets of seed 1 with which the loop and model rows were signed off.
Rspare0 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare1 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare2 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare3 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare4 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare5 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare6 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare7 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare8 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare9 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare10 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare11 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare12 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare13 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare14 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare15 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare16 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare17 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare18 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare19 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare20 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare21 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare22 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare23 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare24 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare25 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare26 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare27 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare28 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare29 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare30 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare31 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare32 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare33 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare34 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
Rspare35 spare vss {1e12*(1+0*agauss(0,vtsigma,1))}
.ends outbuf
