Level shifter: packet width, rate change, break-before-make and supply current

* supplies, one set for each instance so that currents can be read apart
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vdda_mean vdda_mean 0 {vdd}
Vddl_mean vddl_mean 0 {vddl}
Vdrv vdrv 0 {vddl}
Vb vb 0 1.0

* pulse sources: one 100 ns clock high, three at 1 MHz then three at 5 MHz; 1.9 MHz
Vsrc src 0 PWL(0 0 0.5u 0 0.501u {vddl} 0.6u {vddl} 0.601u 0
+ 1.5u 0 1.501u {vddl} 1.6u {vddl} 1.601u 0
+ 2.5u 0 2.501u {vddl} 2.6u {vddl} 2.601u 0
+ 2.7u 0 2.701u {vddl} 2.8u {vddl} 2.801u 0
+ 2.9u 0 2.901u {vddl} 3.0u {vddl} 3.001u 0
+ 3.1u 0 3.101u {vddl} 3.2u {vddl} 3.201u 0)
Vsrc_mean src_mean 0 PULSE(0 {vddl} 0.5u 1n 1n 99n 526.316n)
Rsrc src drv 1k
Rsrc_mean src_mean drv_mean 1k

* accumulator output stage
.include sg13g2_stdcell.spice
Xbuf pulse drv vdrv 0 sg13g2_buf_1
Xbuf_mean pulse_mean drv_mean vdrv 0 sg13g2_buf_1

* devices under test
Xdut vdda vddl 0 pulse ph phb level_shifter
Xmean vdda_mean vddl_mean 0 pulse_mean ph_mean phb_mean level_shifter

* subtractor switch loads: M3 on PH, M2 on PHB, well and terminals at VB
Xm3 vb ph vb vb sg13_hv_pmos w=0.5u l=0.4u
Xm2 vb phb vb vb sg13_hv_pmos w=0.5u l=0.4u
Xm3_mean vb ph_mean vb vb sg13_hv_pmos w=0.5u l=0.4u
Xm2_mean vb phb_mean vb vb sg13_hv_pmos w=0.5u l=0.4u
Cw_ph ph 0 5f ; wire estimate
Cw_phb phb 0 5f ; wire estimate
Cw_ph_mean ph_mean 0 5f ; wire estimate
Cw_phb_mean phb_mean 0 5f ; wire estimate

* Widths are read to 1 ps, which needs a tighter reltol than the default 1e-4.
.option reltol=1e-5 method=gear

.control
set num_threads=1
set numdgt=8
save v(vdda) v(vddl) v(src) v(ph) v(phb) i(vdda) i(vddl) i(vdda_mean) i(vddl_mean)
tran 0.1n 3.3u 0 0.5n

* flag every measure so that a failed one shows
let vth = 0.3
let vbreak = 1.0
let vdd_run = v(vdda)[0]
let vhalf = v(vddl)[0] / 2
let slow_start = -1
let slow_end = -1
let fast_start = -1
let fast_end = -1
let slow_break_start = -1
let slow_make_start = -1
let slow_break_end = -1
let slow_make_end = -1
let fast_break_start = -1
let fast_make_start = -1
let fast_break_end = -1
let fast_make_end = -1
let ph_high = -1
let ph_low = -1
let ia_mean = 1
let il_mean = 1
let ia_idle = 1
let ia_pulse = 1
let il_idle = 1

* read the third pulse at 1 MHz (2.5 us) and the third at 5 MHz (3.1 us)
* Each edge is timed from its source edge, whose 50% points are exactly 100 ns apart,
* because a meas result keeps only six digits.
meas tran slow_start trig v(src) val=vhalf rise=1 td=2.4u targ v(ph) val=vth rise=1 td=2.4u > /dev/null
meas tran slow_end trig v(src) val=vhalf fall=1 td=2.55u targ v(phb) val=vth rise=1 td=2.55u > /dev/null
meas tran fast_start trig v(src) val=vhalf rise=1 td=3.05u targ v(ph) val=vth rise=1 td=3.05u > /dev/null
meas tran fast_end trig v(src) val=vhalf fall=1 td=3.15u targ v(phb) val=vth rise=1 td=3.15u > /dev/null

* break-before-make, judged at VB, where a switch gate starts to conduct
meas tran slow_break_start when v(ph)=vbreak rise=1 from=2.4u to=2.55u > /dev/null
meas tran slow_make_start when v(phb)=vbreak fall=1 from=2.4u to=2.55u > /dev/null
meas tran slow_break_end when v(phb)=vbreak rise=1 from=2.55u to=2.7u > /dev/null
meas tran slow_make_end when v(ph)=vbreak fall=1 from=2.55u to=2.7u > /dev/null
meas tran fast_break_start when v(ph)=vbreak rise=1 from=3.05u to=3.15u > /dev/null
meas tran fast_make_start when v(phb)=vbreak fall=1 from=3.05u to=3.15u > /dev/null
meas tran fast_break_end when v(phb)=vbreak rise=1 from=3.15u to=3.3u > /dev/null
meas tran fast_make_end when v(ph)=vbreak fall=1 from=3.15u to=3.3u > /dev/null

* output levels mid-pulse and mid-gap
meas tran ph_high find v(ph) at=2.58u > /dev/null
meas tran ph_low find v(ph) at=2.3u > /dev/null

* supply currents: five whole periods at 1.9 MHz, and the static current at 1 MHz
meas tran ia_mean avg i(vdda_mean) from=0.45u to=3.08158u > /dev/null
meas tran il_mean avg i(vddl_mean) from=0.45u to=3.08158u > /dev/null
meas tran ia_idle avg i(vdda) from=2.2u to=2.45u > /dev/null
meas tran ia_pulse avg i(vdda) from=2.56u to=2.59u > /dev/null
meas tran il_idle avg i(vddl) from=2.2u to=2.45u > /dev/null

* refuse to print from a run that did not switch
if slow_start < 0 | slow_end < 0 | fast_start < 0 | fast_end < 0
  echo "error: a pulse edge was not found"
  quit 1
end
if slow_break_start < 0 | slow_make_start < 0 | slow_break_end < 0 | slow_make_end < 0
  echo "error: a switch edge was not found"
  quit 1
end
if fast_break_start < 0 | fast_make_start < 0 | fast_break_end < 0 | fast_make_end < 0
  echo "error: a switch edge was not found"
  quit 1
end
if ph_high < vdd_run - 0.05 | ph_low > 0.05
  echo "error: the outputs do not reach the rails"
  quit 1
end
if ia_mean > 0.5 | il_mean > 0.5 | ia_idle > 0.5 | ia_pulse > 0.5 | il_idle > 0.5
  echo "error: a supply current was not read"
  quit 1
end

let width_ns = 100 + (slow_end - slow_start) * 1e9
let width_rate_change_ns = ((fast_end - fast_start) - (slow_end - slow_start)) * 1e9
let bbm_start_slow = slow_make_start - slow_break_start
let bbm_start_fast = fast_make_start - fast_break_start
let bbm_end_slow = slow_make_end - slow_break_end
let bbm_end_fast = fast_make_end - fast_break_end
let bbm_start_ns = 1e9 * bbm_start_slow
if bbm_start_fast < bbm_start_slow
  let bbm_start_ns = 1e9 * bbm_start_fast
end
let bbm_end_ns = 1e9 * bbm_end_slow
if bbm_end_fast < bbm_end_slow
  let bbm_end_ns = 1e9 * bbm_end_fast
end
let vdda_current_ua = -1e6 * ia_mean
let vddl_current_ua = -1e6 * il_mean
let vdda_static_na = -1e9 * ia_idle
if -1e9 * ia_pulse > vdda_static_na
  let vdda_static_na = -1e9 * ia_pulse
end
let vddl_static_na = -1e9 * il_idle

print width_ns
print width_rate_change_ns
print bbm_start_ns
print bbm_end_ns
print vdda_current_ua
print vddl_current_ua
print vdda_static_na
print vddl_static_na
.endc

.end
