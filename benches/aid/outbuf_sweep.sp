* Output buffer trim sweep
* Run it with make outbuf CORNER=ss, which runs the ladder sweep and writes the kit cells
* into the run folder first:
* python3 -c "from pll import spice; print(spice.kit_cell('BUFx16f_ASAP7_75t_L') + spice.kit_cell('INVx2_ASAP7_75t_L'))" > DIR/outbuf_kit.sp
.include outbuf_kit.sp

* Ring tap at 4.5 GHz, 50 % duty
* The source starts high, because the operating point with the tap low failed at ff.
* The tap's two inverters are copied from the ring, because the buffer's first stage
* sees the edge that the tap gives. The capacitor stands for the prescaler's clock gates.
vsup vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vpulse source 0 pulse({vdd} 0 50p 25p 25p 86.1p 222.2p)
rsource source tap 3k
xtap 0 vdd tap tap_b INVx2_ASAP7_75t_L
Ntp1 tap_mid tap_b vdd vdd pmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ copy of the ring's tap
Ntn1 tap_mid tap_b 0 0 nmos_lvt l=40n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ copy of the ring's tap
Ntp2 in tap_mid vdd vdd pmos_lvt l=40n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ copy of the ring's tap
Ntn2 in tap_mid 0 0 nmos_lvt l=40n nfin=9 delvtrand={agauss(0,vtsigma,1)} $ copy of the ring's tap
cpresc in 0 1.1f
cw1 tap_mid 0 {cwire}

* Buffer under test with the serializer pin load
vin in in_buffer 0
xbuffer vdd_buffer 0 in_buffer out t0 t1 t2 t3 t4 t5 t6 t7 t8 outbuf
xload out 0 vdd load_out BUFx16f_ASAP7_75t_L
cload load_out 0 2f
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


* Start every operating point from the clock path's levels with the source high, because
* one started from the last run's state failed on the tap at tt.
.nodeset v(tap)={vdd} v(tap_b)=0 v(tap_mid)={vdd} v(in)=0 v(xbuffer.stage1)={vdd} v(xbuffer.stage2)=0
+ v(xbuffer.stage3)={vdd} v(xbuffer.stage4)=0 v(xbuffer.stage5)={vdd} v(xbuffer.stage6)=0
+ v(xbuffer.predrive)={vdd} v(out)=0

.control
set num_threads=1
let supply = @vsup[dc]
let half = supply/2
let period = 222.2p
let failures = 0

* Load the control lines at every code from the ladder sweep
load outbuf_ladder.raw
set ladder_plot = $curplot
setplot const
let up_v = {$ladder_plot}.v(xbuffer.trim_up)
let down_v = {$ladder_plot}.v(xbuffer.trim_down)
let down_lsb = (down_v[0] - down_v[255])/255
let up_lsb = (up_v[256] - up_v[511])/255
destroy all

* Settle the up line after a half-scale step, with the clock running
* This run goes first, because its operating point failed when it started from the
* last state of the grid's runs.
* Bit 7 rises at 1 ns and falls at 6 ns, so the code goes 320, 448 and back to 320.
alter vcode dc = 320
alter @vstep[pulse] = [ 0 $&supply 1e-9 20e-12 20e-12 4.98e-9 100e-9 ]
tran 1p 11n 0 1p

* Compare each clock period's mean with the mean of the last one before the next step
* The line carries the clock's ripple, so only its mean can settle.
let tolerance = up_lsb/2
meas tran low_final avg v(xbuffer.trim_up) from=5n to=6n
meas tran high_final avg v(xbuffer.trim_up) from=10n to=11n
let settle_falling_ns = 0
let settle_rising_ns = 0
let start = 1n
while start lt 10.7n
  let stop = start + period
  meas tran window_mean avg v(xbuffer.trim_up) from=$&start to=$&stop
  if stop lt 6n
    if abs(window_mean - low_final) gt tolerance
      let settle_falling_ns = 1e9*(stop - 1n)
    end
  end
  if start gt 6n
    if abs(window_mean - high_final) gt tolerance
      let settle_rising_ns = 1e9*(stop - 6n)
    end
  end
  let start = stop
end
let window = (time gt 5n)*(time lt 6n)
let ripple = vecmax(v(xbuffer.trim_up)*window) - vecmin(v(xbuffer.trim_up) + 10*(1 - window))
let ripple_lsb = ripple/up_lsb
let mean_offset_lsb = (low_final - up_v[448])/up_lsb
echo settle_falling_line_ns = $&settle_falling_ns
echo settle_rising_line_ns = $&settle_rising_ns
echo line_ripple_lsb = $&ripple_lsb
echo line_mean_offset_lsb = $&mean_offset_lsb
setplot const
destroy all

alter vcode dc = 0
alter @vstep[pulse] = [ 0 0 1e-9 20e-12 20e-12 4.98e-9 100e-9 ]

* Run the grid of codes at 4.5 GHz from the operating point, its second pulse measured
* Every 16th code, the last, and the codes below the carries of bits 6 and 7.
compose grid values 0 16 32 48 63 64 80 96 112 127 128 144 160 176 191 192 208 224 240 255
let width_down = vector(20)*0
let width_up = vector(20)*0
foreach sign 0 256
  let index = 0
  while index lt 20
    let code = $sign + grid[index]
    alter vcode dc = $&code
    set name = $&code
    tran 1p 0.8n 0 1p

    * Count the output edges first, since a failed measure keeps its old value
    let above = v(out) gt half
    let samples = length(above)
    let edges = mean(abs(above[1,samples-1] - above[0,samples-2]))*(samples-1)
    if edges lt 4
      echo code{$name}_output_edges = $&edges
      set width_held = 0
      setplot const
      let failures = failures + 1
    else
      meas tran width trig v(out) val=$&half rise=2 targ v(out) val=$&half fall=2
      meas tran fall1 when v(out)=$&half fall=1
      meas tran rise2 when v(out)=$&half rise=2
      meas tran fall2 when v(out)=$&half fall=2
      meas tran top max v(out) from=$&rise2 to=$&fall2
      meas tran bottom min v(out) from=$&fall1 to=$&rise2
      let top_pct = 100*top/supply
      let bottom_pct = 100*bottom/supply
      let width_ps = 1e12*width
      echo code{$name}_width_ps = $&width_ps
      echo code{$name}_pulse_top_bottom_pct = $&top_pct $&bottom_pct

      * A pulse that misses either rail by a tenth counts as lost
      let lost = (top_pct lt 90) + (bottom_pct gt 10)
      set width_held = "$&width"
      set lost_held = "$&lost"
      setplot const
      let failures = failures + ($lost_held gt 0)
    end
    if $sign = 0
      let width_down[index] = $width_held
    else
      let width_up[index] = $width_held
    end
    destroy all
    let index = index + 1
  end
end

* Shift from code 0 in each sign's own direction
let shift_down = -1e12*(width_down - width_down[0])
let shift_up = 1e12*(width_up - width_up[0])
let down_span_ps = shift_down[19]
let up_span_ps = shift_up[19]
let duty_code0_pct = 100*width_down[0]/period
echo duty_code0_pct = $&duty_code0_pct
echo down_span_ps = $&down_span_ps
echo up_span_ps = $&up_span_ps

* Steps at the carries, taken directly
let down_carry63_ps = shift_down[5] - shift_down[4]
let down_carry127_ps = shift_down[10] - shift_down[9]
let down_carry191_ps = shift_down[15] - shift_down[14]
let up_carry63_ps = shift_up[5] - shift_up[4]
let up_carry127_ps = shift_up[10] - shift_up[9]
let up_carry191_ps = shift_up[15] - shift_up[14]
echo down_carry63_ps = $&down_carry63_ps
echo down_carry127_ps = $&down_carry127_ps
echo down_carry191_ps = $&down_carry191_ps
echo up_carry63_ps = $&up_carry63_ps
echo up_carry127_ps = $&up_carry127_ps
echo up_carry191_ps = $&up_carry191_ps

* Estimate every step from the line's DC step and the slope between grid codes
* The estimate takes each interval's slope in ps per volt, times the largest and the
* smallest DC step of the line inside it.
foreach sign 0 256
  let step_max = -1
  let step_min = 1
  let index = 1
  while index lt 20
    let low = grid[index - 1]
    let high = grid[index]
    let next = low + 1
    if $sign = 0
      let line = down_v[0,255]
      let shift = shift_down
    else
      let line = up_v[256,511]
      let shift = shift_up
    end
    let volts = line[$&low] - line[$&high]
    let slope = (shift[index] - shift[index - 1])/volts
    let first = low
    let last = high - 1
    let drop = line[$&first,$&last] - line[$&next,$&high]
    let largest = slope*vecmax(drop)
    let smallest = slope*vecmin(drop)
    if largest gt step_max
      let step_max = largest
    end
    if smallest lt step_min
      let step_min = smallest
    end
    let index = index + 1
  end
  echo sign{$sign}_step_max_ps = $&step_max
  echo sign{$sign}_step_min_ps = $&step_min
end

* Span and power at 4.0 GHz at both ends of each sign
alter @vpulse[pulse] = [ $&supply 0 50e-12 25e-12 25e-12 100e-12 250e-12 ]
foreach code 0 255 256 511
  alter vcode dc = $code
  tran 1p 1.3n 0 1p
  let above = v(out) gt half
  let samples = length(above)
  let edges = mean(abs(above[1,samples-1] - above[0,samples-2]))*(samples-1)
  if edges lt 7
    echo code{$code}_4ghz_output_edges = $&edges
    setplot const
    let failures = failures + 1
  else
    meas tran width2 trig v(out) val=$&half rise=2 targ v(out) val=$&half fall=2
    meas tran width3 trig v(out) val=$&half rise=3 targ v(out) val=$&half fall=3
    meas tran in_rise2 when v(in)=$&half rise=2
    meas tran in_rise4 when v(in)=$&half rise=4
    meas tran current avg i(vbuffer) from=$&in_rise2 to=$&in_rise4
    let width_ps = 1e12*(width2 + width3)/2
    let power_mw = -1e3*supply*current
    echo code{$code}_4ghz_width_ps = $&width_ps
    echo code{$code}_4ghz_power_mw = $&power_mw

    * Slopes at the stages' middle 20 % of the supply at code 0
    if $code = 0
      let low = 0.4*supply
      let high = 0.6*supply
      foreach node stage1 stage2 stage3 stage4 stage5 stage6 predrive
        meas tran rise_start when v(xbuffer.$node)=$&low rise=2
        meas tran rise_end when v(xbuffer.$node)=$&high rise=2
        meas tran fall_start when v(xbuffer.$node)=$&high fall=2
        meas tran fall_end when v(xbuffer.$node)=$&low fall=2
        let rise_v_ns = 0.2*supply/(rise_end - rise_start)/1e9
        let fall_v_ns = 0.2*supply/(fall_end - fall_start)/1e9
        echo code0_slope_v_ns_$node = $&rise_v_ns $&fall_v_ns
      end
      meas tran rise_start when v(out)=$&low rise=2
      meas tran rise_end when v(out)=$&high rise=2
      meas tran fall_start when v(out)=$&high fall=2
      meas tran fall_end when v(out)=$&low fall=2
      let rise_v_ns = 0.2*supply/(rise_end - rise_start)/1e9
      let fall_v_ns = 0.2*supply/(fall_end - fall_start)/1e9
      echo code0_slope_v_ns_out = $&rise_v_ns $&fall_v_ns
      meas tran in_rise when v(in)=$&half rise=3
      let in_start = in_rise - 40p
      let in_end = in_rise + 60p
      meas tran charge integ i(vin) from=$&in_start to=$&in_end
      let input_ff = 1e15*charge/supply
      echo code0_input_ff = $&input_ff
    end
    setplot const
  end
  destroy all
end

echo codes_lost = $&failures
echo SIMULATION DONE
.endc
.end
