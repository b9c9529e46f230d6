* Output buffer trim sweep
* Write the kit cells into the run folder first:
* python3 -c "from pll import spice; print(spice.kit_cell('BUFx16f_ASAP7_75t_L') + spice.kit_cell('INVx2_ASAP7_75t_L'))" > DIR/outbuf_kit.sp
.include outbuf_kit.sp

* Ring tap stand-in at 4 GHz, 50 % duty
vsup vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vpulse source 0 pulse(0 {vdd} 50p 25p 25p 100p 250p)
rsource source tap 3k
xtap1 0 vdd tap tap_b INVx2_ASAP7_75t_L
xtap2 0 vdd tap_b in INVx2_ASAP7_75t_L

* Buffer under test with the serializer pin load
xbuffer vdd_buffer 0 in out t0 t1 t2 t3 t4 t5 t6 t7 t8 outbuf
xload out 0 vdd load_out BUFx16f_ASAP7_75t_L
cload load_out 0 2f
cpin out 0 20f

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 0

* Start from zero, since the operating point of this bench does not converge at ff
.tran 1p 2.25n 0 1p uic

.control
set num_threads=1
let supply = @vsup[dc]
let half = supply/2
let period = 250p

* Step through code 0, each bit alone and all ones in both signs, then the major carries
foreach code 0 1 2 4 8 16 32 64 128 255 257 258 260 264 272 288 320 384 511 63 127 319 383
  let code = $code
  let bit0 = supply*(floor(code/1) - 2*floor(code/2))
  let bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply*(floor(code/8) - 2*floor(code/16))
  let bit4 = supply*(floor(code/16) - 2*floor(code/32))
  let bit5 = supply*(floor(code/32) - 2*floor(code/64))
  let bit6 = supply*(floor(code/64) - 2*floor(code/128))
  let bit7 = supply*(floor(code/128) - 2*floor(code/256))
  let bit8 = supply*(floor(code/256) - 2*floor(code/512))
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

  * Count the output edges first, since a failed measure stops the run
  let high = v(out) gt half
  let samples = length(high)
  let edges = mean(abs(high[1,samples-1] - high[0,samples-2]))*(samples-1)
  if edges lt 14
    echo code_{$code}_output_edges = $&edges
  else
    meas tran rise4 trig v(in) val=$&half rise=4 targ v(out) val=$&half rise=4
    meas tran rise5 trig v(in) val=$&half rise=5 targ v(out) val=$&half rise=5
    meas tran rise6 trig v(in) val=$&half rise=6 targ v(out) val=$&half rise=6
    meas tran rise7 trig v(in) val=$&half rise=7 targ v(out) val=$&half rise=7
    meas tran fall4 trig v(in) val=$&half fall=4 targ v(out) val=$&half fall=4
    meas tran fall5 trig v(in) val=$&half fall=5 targ v(out) val=$&half fall=5
    meas tran fall6 trig v(in) val=$&half fall=6 targ v(out) val=$&half fall=6
    meas tran fall7 trig v(in) val=$&half fall=7 targ v(out) val=$&half fall=7
    meas tran high_in trig v(in) val=$&half rise=4 targ v(in) val=$&half fall=4
    meas tran current avg i(vbuffer) from=1.05n to=2.05n
    let rise = (rise4 + rise5 + rise6 + rise7)/4
    let fall = (fall4 + fall5 + fall6 + fall7)/4

    * Fold out whole periods, since the start from zero can add an output edge
    let rise = rise - period*floor(rise/period)
    let fall = fall - period*floor(fall/period)
    let power_mw = -1e3*supply*current
    let duty_in = 100*high_in/period
    let duty_out = 100*(high_in + fall - rise)/period
    if code = 0
      let width0 = fall - rise
      set width0 = "$&width0"
    end
    let shift_ps = 1e12*(fall - rise - $width0)
    let rise_ps = 1e12*rise
    let fall_ps = 1e12*fall
    echo code_{$code}_rise_ps = $&rise_ps
    echo code_{$code}_fall_ps = $&fall_ps
    echo code_{$code}_shift_ps = $&shift_ps
    echo code_{$code}_duty_in_pct = $&duty_in
    echo code_{$code}_duty_out_pct = $&duty_out
    echo code_{$code}_power_mw = $&power_mw
  end
  destroy all
end

echo SIMULATION DONE
.endc
.end
