* Sample-and-hold: gain over the input range, pedestal, droop, feedthrough and supply current

* supplies
* VDDA feeds the device under test alone, so that its current can be read.
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Vdda_cap vdda_cap 0 {vdd}

* bench stand-in for the CTIA bias: 1 uA into the NBIAS unit device
Ibias vbench nbias 1u
Xbias nbias nbias 0 0 sg13_hv_nmos w=2u l=4u

* input levels
* One level every 4 us, in a mixed order so that each sample starts from another held value,
* then VREF with a 1 V input step in hold, then 2.0 V.
Vin vin_src 0 PWL(0 1.0
+ 4u 1.0 4.05u 0.80 8u 0.80 8.05u 2.00 12u 2.00 12.05u 0.75
+ 16u 0.75 16.05u 1.50 20u 1.50 20.05u 0.95 24u 0.95 24.05u 1.95
+ 28u 1.95 28.05u 1.05 32u 1.05 32.05u 1.25 36u 1.25 36.05u 1.75
+ 40u 1.75 40.05u 1.30 44u 1.30 44.05u 1.70 48u 1.70 48.05u 1.55
+ 52u 1.55 52.05u 1.00 64u 1.00 64.5u 2.00)
Rin vin_src vin 100

* sample windows
* 1 us windows with 5 ns edges, from 1 to 2 us in each 4 us up to 54 us, then 67 to 68 us. The
* first starts at 0, so that the operating point sees a driven hold node.
Vsample sample_src 0 PWL(0 {vdd}
+ 2u {vdd} 2.005u 0 5u 0 5.005u {vdd} 6u {vdd} 6.005u 0
+ 9u 0 9.005u {vdd} 10u {vdd} 10.005u 0 13u 0 13.005u {vdd} 14u {vdd} 14.005u 0
+ 17u 0 17.005u {vdd} 18u {vdd} 18.005u 0 21u 0 21.005u {vdd} 22u {vdd} 22.005u 0
+ 25u 0 25.005u {vdd} 26u {vdd} 26.005u 0 29u 0 29.005u {vdd} 30u {vdd} 30.005u 0
+ 33u 0 33.005u {vdd} 34u {vdd} 34.005u 0 37u 0 37.005u {vdd} 38u {vdd} 38.005u 0
+ 41u 0 41.005u {vdd} 42u {vdd} 42.005u 0 45u 0 45.005u {vdd} 46u {vdd} 46.005u 0
+ 49u 0 49.005u {vdd} 50u {vdd} 50.005u 0 53u 0 53.005u {vdd} 54u {vdd} 54.005u 0
+ 67u 0 67.005u {vdd} 68u {vdd} 68.005u 0)
Esampleb sampleb_src 0 vol='{vdd} - v(sample_src)'
Rsample sample_src sample 1k
Rsampleb sampleb_src sampleb 1k

* device under test and the column line
Xdut vdda 0 vin sample sampleb nbias shout sample_hold
Cload shout 0 1p

* input capacitance copy, held in sample
Vin_cap vin_cap 0 dc 1.0 ac 1
Rsample_cap vdda_cap sample_cap 1k
Rsampleb_cap sampleb_cap 0 1k
Xcap vdda_cap 0 vin_cap sample_cap sampleb_cap nbias shout_cap sample_hold
Cload_cap shout_cap 0 1p

.option reltol=1e-4 method=gear measdgt=10
* Lower gmin: the default 1 pS across each junction drains the hold node by about 25 uV/us,
* far more than the devices leak.
.option gmin=1e-15

.control
set num_threads=1
set numdgt=8
save v(vin) v(shout) v(sample) v(nbias) i(vdda) i(vin_cap)
tran 1n 80u 0 5n

* read SHOUT 1.9 us after each opening, and the input at the end of each window
let sh = vector(15)
let vi = vector(15)
let k = 0
foreach t 3.9 7.9 11.9 15.9 19.9 23.9 27.9 31.9 35.9 39.9 43.9 47.9 51.9 55.9 69.9
  let t_read = $t * 1e-6
  let t_end = t_read - 1.92e-6
  let sh_read = -99
  let in_read = -99
  meas tran sh_read find v(shout) at=$&t_read
  meas tran in_read find v(vin) at=$&t_end
  let sh[k] = sh_read
  let vi[k] = in_read
  let k = k + 1
end

* settled SHOUT just before the openings at VREF and at 2.0 V
let pre_vref = -99
let pre_top = -99
meas tran pre_vref find v(shout) at=53.98u
meas tran pre_top find v(shout) at=67.98u

* hold: droop at VREF and at 2.0 V, then the input stepped by 1 V in hold
let d_vref_a = -99
let d_vref_b = -99
let d_top_a = -99
let d_top_b = -99
meas tran d_vref_a find v(shout) at=56u
meas tran d_vref_b find v(shout) at=64u
meas tran d_top_a find v(shout) at=70u
meas tran d_top_b find v(shout) at=78u
let ft_b = -99
meas tran ft_b find v(shout) at=66u

* supply current: whole window 40 to 80 us (five samples), in hold, in a sample
let i_mean = -99
let i_hold = -99
let i_samp = -99
meas tran i_mean avg i(vdda) from=40u to=80u
meas tran i_hold avg i(vdda) from=60u to=64u
meas tran i_samp avg i(vdda) from=53.5u to=53.95u

* bias release after the opening at VREF: SAMPLE at half swing to the supply current halfway down
let i_half = (i_hold + i_samp) / 2
let v_half = vecmax(v(sample)) / 2
let t_open = -99
let t_release = -99
meas tran t_open when v(sample)=$&v_half fall=1 from=53.5u to=56u
meas tran t_release when i(vdda)=$&i_half rise=last from=53.5u to=56u

* NBIAS disturbance from the switched sinks, with the undecoupled stand-in
let nb_quiet = -99
let nb_max = -99
let nb_min = -99
meas tran nb_quiet find v(nbias) at=52.9u
meas tran nb_max max v(nbias) from=40u to=80u
meas tran nb_min min v(nbias) from=40u to=80u

* check that every read was made and the biases are alive
let bad = 0
if vecmin(sh) < -90 | vecmin(vi) < -90
  let bad = 1
end
if pre_vref < -90 | pre_top < -90 | d_vref_a < -90 | d_vref_b < -90 | d_top_a < -90 | d_top_b < -90 | ft_b < -90
  let bad = 1
end
if i_mean < -90 | i_hold < -90 | i_samp < -90 | t_open < -90 | t_release < -90 | nb_quiet < -90 | nb_max < -90 | nb_min < -90
  let bad = 1
end
let hold_current_ua = -1e6 * i_hold
let sample_current_ua = -1e6 * i_samp
if hold_current_ua < 1.0 | hold_current_ua > 4.0
  echo "sample_hold: NMOS follower current out of range"
  let bad = 1
end
if sample_current_ua - hold_current_ua < 1.0
  echo "sample_hold: PMOS follower bias dead in sample"
  let bad = 1
end
if abs(sh[13] - vi[13]) > 0.3
  echo "sample_hold: output far from input at VREF"
  let bad = 1
end
if bad > 0
  echo "sample_hold: measurement failed"
  quit 1
end

* gains: at VREF over +-50 mV, the trim read over VREF - 0.2 V to VREF
let gain_at_vref = (sh[7] - sh[5]) / (vi[7] - vi[5])
let gain_below_vref = (sh[13] - sh[1]) / (vi[13] - vi[1])
let gain_match_pct = 100 * abs(gain_below_vref - gain_at_vref) / gain_at_vref

* incremental gain over 50 mV steps, from the bottom of the range to the top
let g_075 = (sh[1] - sh[3]) / (vi[1] - vi[3])
let g_095 = (sh[13] - sh[5]) / (vi[13] - vi[5])
let g_100 = (sh[7] - sh[13]) / (vi[7] - vi[13])
let g_125 = (sh[10] - sh[8]) / (vi[10] - vi[8])
let g_150 = (sh[12] - sh[4]) / (vi[12] - vi[4])
let g_170 = (sh[9] - sh[11]) / (vi[9] - vi[11])
let g_195 = (sh[2] - sh[6]) / (vi[2] - vi[6])
let e_075 = 100 * abs(g_075 / gain_at_vref - 1)
let e_095 = 100 * abs(g_095 / gain_at_vref - 1)
let e_100 = 100 * abs(g_100 / gain_at_vref - 1)
let e_125 = 100 * abs(g_125 / gain_at_vref - 1)
let e_150 = 100 * abs(g_150 / gain_at_vref - 1)
let e_170 = 100 * abs(g_170 / gain_at_vref - 1)
let e_195 = 100 * abs(g_195 / gain_at_vref - 1)
let range_gain_error_pct = e_075
foreach e e_095 e_100 e_125 e_150 e_170 e_195
  if $e > range_gain_error_pct
    let range_gain_error_pct = $e
  end
end

* range ends: walk out from VREF while the gain stays within 1 %
let range_low_v = 1.0
if e_095 <= 1
  let range_low_v = vi[5]
  if e_075 <= 1
    let range_low_v = vi[3]
  end
end
let range_high_v = 1.0
if e_100 <= 1
  let range_high_v = vi[7]
  if e_125 <= 1
    let range_high_v = vi[10]
    if e_150 <= 1
      let range_high_v = vi[12]
      if e_170 <= 1
        let range_high_v = vi[9]
        if e_195 <= 1
          let range_high_v = vi[2]
        end
      end
    end
  end
end

* hold figures
let pedestal_mv = 1e3 * (sh[13] - pre_vref)
let pedestal_top_mv = 1e3 * (sh[14] - pre_top)
let droop_vref = abs(d_vref_b - d_vref_a) / 8
let droop_top = abs(d_top_b - d_top_a) / 8
let droop_uv_per_us = 1e6 * droop_vref
if droop_top > droop_vref
  let droop_uv_per_us = 1e6 * droop_top
end
let feedthrough_pct = 100 * abs(ft_b - d_vref_b) / 1.0
let vdda_current_ua = -1e6 * i_mean
let shout_at_vref_v = sh[13]
let bias_release_ns = 1e9 * (t_release - t_open)
let nbias_kick_mv = 1e3 * (nb_max - nb_quiet)
if nb_quiet - nb_min > nb_max - nb_quiet
  let nbias_kick_mv = 1e3 * (nb_quiet - nb_min)
end

* input capacitance in sample, VIN at VREF
ac lin 1 100k 100k
let vin_cap_ff = 1e15 * abs(imag(i(vin_cap))) / (2 * pi * 100e3)
setplot tran1
let vin_cap_ff = ac1.vin_cap_ff

echo "sample pattern: 1 us windows every 4 us, five samples from 40 to 80 us for the mean current"
print gain_at_vref gain_below_vref gain_match_pct
print range_low_v range_high_v range_gain_error_pct
print g_075 g_095 g_100 g_125 g_150 g_170 g_195
print pedestal_mv pedestal_top_mv droop_uv_per_us feedthrough_pct
print vdda_current_ua hold_current_ua sample_current_ua bias_release_ns nbias_kick_mv
print shout_at_vref_v vin_cap_ff
.endc
.end
