* Output buffer trim sweep
* Run it with make outbuf CORNER=ss, which writes the kit cells into the run folder first:
* python3 -c "from pll import spice; print(spice.kit_cell('BUFx16f_ASAP7_75t_L') + spice.kit_cell('INVx2_ASAP7_75t_L'))" > DIR/outbuf_kit.sp
.include outbuf_kit.sp

* Ring tap at 4 GHz, 50 % duty
* The tap's two inverters are copied from the ring, because the buffer's first
* stage trims its switching point and so depends on the edge that the tap gives.
* The capacitor stands for the prescaler's clock gates on the same node.
vsup vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vpulse source 0 pulse(0 {vdd} 50p 25p 25p 100p 250p)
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

* Trim bits through a logic cell's output resistance and capacitance
vt0 t0_source 0 0
vt1 t1_source 0 0
vt2 t2_source 0 0
vt3 t3_source 0 0
vt4 t4_source 0 0
vt5 t5_source 0 0
vt6 t6_source 0 0
vt7 t7_source 0 0
vt8 t8_source 0 0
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

* Start from zero, since the operating point of this bench does not converge at ff
.tran 1p 1.6n 0 1p uic

.control
set num_threads=1
let supply = @vsup[dc]
let half = supply/2
let low = 0.4*supply
let high = 0.6*supply
let period = 250p
set failures = 0

* Step both codes of every carry with the upper bits clear and with them set, each sign
* on its own. The first pair of a sign holds its code 0, which every shift refers to.
foreach sign 0 256
  set step_max = -1
  set step_min = 1
  foreach base 0 1 3 7 15 31 63 127 191 223 239 247 251 253 254
    foreach offset 0 1
      let code = $sign + $base + $offset
      let bit0 = supply*(floor(code/1) - 2*floor(code/2))
      let bit1 = supply*(floor(code/2) - 2*floor(code/4))
      let bit2 = supply*(floor(code/4) - 2*floor(code/8))
      let bit3 = supply*(floor(code/8) - 2*floor(code/16))
      let bit4 = supply*(floor(code/16) - 2*floor(code/32))
      let bit5 = supply*(floor(code/32) - 2*floor(code/64))
      let bit6 = supply*(floor(code/64) - 2*floor(code/128))
      let bit7 = supply*(floor(code/128) - 2*floor(code/256))
      let bit8 = supply*(floor(code/256) - 2*floor(code/512))
      set name = $&code
      alter vt0 dc = $&bit0
      alter vt1 dc = $&bit1
      alter vt2 dc = $&bit2
      alter vt3 dc = $&bit3
      alter vt4 dc = $&bit4
      alter vt5 dc = $&bit5
      alter vt6 dc = $&bit6
      alter vt7 dc = $&bit7
      alter vt8 dc = $&bit8
      run

      * Count the output edges first, since a failed measure keeps its old value
      let above = v(out) gt half
      let samples = length(above)
      let edges = mean(abs(above[1,samples-1] - above[0,samples-2]))*(samples-1)
      if edges lt 10
        let failures = $failures + 1
        set failures = "$&failures"
        echo code_{$name}_output_edges = $&edges
      else
        meas tran rise3 trig v(in) val=$&half rise=3 targ v(out) val=$&half rise=3
        meas tran rise4 trig v(in) val=$&half rise=4 targ v(out) val=$&half rise=4
        meas tran rise5 trig v(in) val=$&half rise=5 targ v(out) val=$&half rise=5
        meas tran fall3 trig v(in) val=$&half fall=3 targ v(out) val=$&half fall=3
        meas tran fall4 trig v(in) val=$&half fall=4 targ v(out) val=$&half fall=4
        meas tran fall5 trig v(in) val=$&half fall=5 targ v(out) val=$&half fall=5
        meas tran high_in trig v(in) val=$&half rise=4 targ v(in) val=$&half fall=4
        meas tran current avg i(vbuffer) from=0.6n to=1.6n
        let rise = (rise3 + rise4 + rise5)/3
        let fall = (fall3 + fall4 + fall5)/3

        * Fold out whole periods, since the start from zero can add an output edge
        let rise = rise - period*floor(rise/period)
        let fall = fall - period*floor(fall/period)
        let width = fall - rise
        if code = $sign
          set width0 = "$&width"
        end

        * Shift in the sign's own direction, so that a forward step is positive
        let shift_ps = 1e12*(width - $width0)
        if $sign = 256
          let shift_ps = -shift_ps
        end
        if $offset = 1
          let step_ps = shift_ps - $shift_before
          echo step_{$name}_ps = $&step_ps
          if step_ps gt $step_max
            set step_max = "$&step_ps"
          end
          if step_ps lt $step_min
            set step_min = "$&step_ps"
          end
        end
        set shift_before = "$&shift_ps"
        let power_mw = -1e3*supply*current
        let duty_out = 100*(high_in + width)/period
        echo code_{$name}_shift_ps = $&shift_ps
        echo code_{$name}_duty_out_pct = $&duty_out
        echo code_{$name}_power_mw = $&power_mw

        * Slopes at half supply and the first stage's input charge at code 0
        if code = $sign
          foreach node xbuffer.stage1 xbuffer.stage2 xbuffer.stage3 xbuffer.stage4 xbuffer.stage5 xbuffer.stage6 xbuffer.predrive out
            meas tran rise_start when v($node)=$&low rise=1 td=1n
            meas tran rise_end when v($node)=$&high rise=1 td=$&rise_start
            meas tran fall_start when v($node)=$&high fall=1 td=1n
            meas tran fall_end when v($node)=$&low fall=1 td=$&fall_start
            let rise_v_ns = 0.2*supply/(rise_end - rise_start)/1e9
            let fall_v_ns = 0.2*supply/(fall_end - fall_start)/1e9
            echo code_{$name}_slope_$node = $&rise_v_ns $&fall_v_ns
          end
          meas tran in_rise when v(in)=$&half rise=4
          let in_start = in_rise - 40p
          let in_end = in_rise + 60p
          meas tran charge integ i(vin) from=$&in_start to=$&in_end
          let input_ff = 1e15*charge/supply
          echo code_{$name}_input_ff = $&input_ff
        end
      end
      destroy all
    end
  end

  * The mean step spreads the span over the 255 steps of one sign
  let step_mean = $shift_before/255
  echo sign{$sign}_span_ps = $shift_before
  echo sign{$sign}_step_mean_ps = $&step_mean
  echo sign{$sign}_step_max_ps = $step_max
  echo sign{$sign}_step_min_ps = $step_min
end
echo codes_without_output = $failures

echo SIMULATION DONE
.endc
.end
