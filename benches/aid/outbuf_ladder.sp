* Output buffer ladder sweep
* Run it with make outbuf, ahead of the trim sweep, which loads the lines it writes.

* Draw the tap copy's four offsets first, so that the buffer draws what it draws in the
* trim sweep
Ndraw1 0 0 0 0 pmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ stands for the tap copy's draw
Ndraw2 0 0 0 0 nmos_lvt l=40n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ stands for the tap copy's draw
Ndraw3 0 0 0 0 pmos_lvt l=40n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ stands for the tap copy's draw
Ndraw4 0 0 0 0 nmos_lvt l=40n nfin=9 delvtrand={agauss(0,vtsigma,1)} $ stands for the tap copy's draw

* Buffer with its input held low through a gate's output resistance
vsup vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
rin in 0 1k
cin in 0 1f
xbuffer vdd_buffer 0 in out t0 t1 t2 t3 t4 t5 t6 t7 t8 outbuf
cpin out 0 20f

* Hold the legs' inner nodes by 1 GOhm, because a leg that is off at ff leaves its node
* floating and the operating point failed there.
rshunt2 xbuffer.leg2 0 1g
rshunt3 xbuffer.leg3 0 1g
rshunt4 xbuffer.leg4 0 1g
rshunt5 xbuffer.leg5 0 1g
rshunt6 xbuffer.leg6 0 1g
rshunt7 xbuffer.leg_pre 0 1g

* Trim code as a voltage of one volt a code, decoded into the bits
* Each bit is a clipped sine of the code, exactly at a rail at every whole code and
* continuous between codes, so that the DC sweep can shorten its step at a carry.
* Bit 7 passes a step source, which only the settling run sets.
vcode code 0 0
bt0 t0_source 0 v={vdd}*min(max(0.5 - 1.0000*sin(6.283185307*(v(code) + 0.5)/2), 0), 1)
bt1 t1_source 0 v={vdd}*min(max(0.5 - 1.4142*sin(6.283185307*(v(code) + 0.5)/4), 0), 1)
bt2 t2_source 0 v={vdd}*min(max(0.5 - 2.6131*sin(6.283185307*(v(code) + 0.5)/8), 0), 1)
bt3 t3_source 0 v={vdd}*min(max(0.5 - 5.1258*sin(6.283185307*(v(code) + 0.5)/16), 0), 1)
bt4 t4_source 0 v={vdd}*min(max(0.5 - 10.2023*sin(6.283185307*(v(code) + 0.5)/32), 0), 1)
bt5 t5_source 0 v={vdd}*min(max(0.5 - 20.3800*sin(6.283185307*(v(code) + 0.5)/64), 0), 1)
bt6 t6_source 0 v={vdd}*min(max(0.5 - 40.7478*sin(6.283185307*(v(code) + 0.5)/128), 0), 1)
bt7 t7_decoded 0 v={vdd}*min(max(0.5 - 81.4894*sin(6.283185307*(v(code) + 0.5)/256), 0), 1)
bt8 t8_source 0 v={vdd}*min(max(0.5 - 162.9757*sin(6.283185307*(v(code) + 0.5)/512), 0), 1)
vstep t7_source t7_decoded pulse(0 0 1n 20p 20p 4.98n 100n)

* Trim bits through a logic cell's output resistance and capacitance
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
rt6 t6_source t6 1k
rt7 t7_source t7 1k
rt8 t8_source t8 1k
ct0 t0 0 0.5f
ct1 t1 0 0.5f
ct2 t2 0 0.5f
ct3 t3 0 0.5f
ct4 t4 0 0.5f
ct5 t5 0 0.5f
ct6 t6 0 0.5f
ct7 t7 0 0.5f
ct8 t8 0 0.5f

.options itl1=400 itl2=400

.control
set num_threads=1

* Solve the control lines at every code
dc vcode 0 511 1
write outbuf_ladder.raw v(xbuffer.trim_up) v(xbuffer.trim_down)
let up_v = v(xbuffer.trim_up)
let down_v = v(xbuffer.trim_down)

* Step each moving line in LSB of its own span
* t8 low moves trim_down and shortens the high time, t8 high moves trim_up and lengthens it.
let down_lsb = (down_v[0] - down_v[255])/255
let up_lsb = (up_v[256] - up_v[511])/255
let down_step = (down_v[0,254] - down_v[1,255])/down_lsb
let up_step = (up_v[256,510] - up_v[257,511])/up_lsb
let down_idle = (vecmax(up_v[0,255]) - vecmin(up_v[0,255]))/up_lsb
let up_idle = (vecmax(down_v[256,511]) - vecmin(down_v[256,511]))/down_lsb
let down_code0_v = down_v[0]
let down_code255_v = down_v[255]
let up_code0_v = up_v[256]
let up_code255_v = up_v[511]
let down_lsb_mv = 1e3*down_lsb
let up_lsb_mv = 1e3*up_lsb
let down_dc_step_max_lsb = vecmax(down_step)
let down_dc_step_min_lsb = vecmin(down_step)
let up_dc_step_max_lsb = vecmax(up_step)
let up_dc_step_min_lsb = vecmin(up_step)
echo down_code0_v = $&down_code0_v
echo down_code255_v = $&down_code255_v
echo up_code0_v = $&up_code0_v
echo up_code255_v = $&up_code255_v
echo down_lsb_mv = $&down_lsb_mv
echo up_lsb_mv = $&up_lsb_mv
echo down_dc_step_max_lsb = $&down_dc_step_max_lsb
echo down_dc_step_min_lsb = $&down_dc_step_min_lsb
echo up_dc_step_max_lsb = $&up_dc_step_max_lsb
echo up_dc_step_min_lsb = $&up_dc_step_min_lsb
echo idle_line_spread_down_lsb = $&down_idle
echo idle_line_spread_up_lsb = $&up_idle

* Check where the signs meet, from code 0 (t8 low) to code 1 of t8 high
let meet_up_lsb = (up_v[0] - up_v[257])/up_lsb
let meet_down_lsb = (down_v[0] - down_v[257])/down_lsb
echo meet_up_lsb = $&meet_up_lsb
echo meet_down_lsb = $&meet_down_lsb

echo SIMULATION DONE
.endc
.end
