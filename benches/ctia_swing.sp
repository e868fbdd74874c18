* CTIA output swing and reset pedestal
.option reltol=1e-4 method=gear
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../analog/ctia_bias.sp
.include ../analog/ctia.sp
.param vdd=3.3

* supplies and reference
Vdd vdda 0 {vdd}
Vctia vdda vdda_ctia 0
Vref vref 0 1.0

* reset, released at 3 us and 41 us
Vrst rst_drive 0 pwl(0 {vdd} 3u {vdd} 3.005u 0 38u 0 38.005u {vdd} 41u {vdd} 41.005u 0)
Rrst rst_drive rst 1k

* blocks
Xbias vdda 0 nbias ncas pcas pbias ctia_bias
Xctia vdda_ctia 0 in vout vref rst nbias ncas pcas pbias ctia

* detector, far end tied to VREF
Cdet in vdet 1p
Rdet in vdet 1G
Vdet vdet vref 0
Iph in vdet 20n

* bench current into IN: cancels the photocurrent, then drives VOUT down
Idown vdet in pwl(0 20n 5u 20n 5.01u 0 38u 0 38.01u 20n 42u 20n 42.01u 40n)

* packet source drain at IN
Cpkt in 0 5f
* sample-and-hold input, wire and margin
Cload vout 0 0.3p
* sample-and-hold current sink on NBIAS
Xshsink sh_drain nbias 0 0 sg13_hv_nmos w=2u l=4u
Vshsink vref sh_drain 0

.control
set num_threads=1
save v(vout) i(vctia)
tran 5n 52u 0 5n
let ictia = i(vctia)*1e6
meas tran i_ctia avg ictia from=2u to=2.9u
if i_ctia < 4 or i_ctia > 16
  echo "error: CTIA bias current outside 0.5x to 2x of 8 uA"
  quit 1
end

* pedestal, settled VOUT after release against VOUT in reset
meas tran v_reset avg v(vout) from=2.8u to=2.95u
meas tran v_open avg v(vout) from=4.7u to=4.95u
meas tran v_open2 avg v(vout) from=41.7u to=41.95u
let pedestal_mv = (v_open - v_reset)*1e3
set pedestal = "$&pedestal_mv"
set current = "$&i_ctia"
set start_up = "$&v_open"
set start_down = "$&v_open2"

* sample VOUT every 5 ns
linearize v(vout)
let vo = v(vout)
let dt = time[1] - time[0]
let step = 0.01

* upward ramp in 10 mV bands from 30 mV above its start
* The first ten bands give the reference slope near VREF.
let level = $start_up + 0.03
let k = floor(5u/dt)
let k_end = floor(38u/dt)
let band = 0
let t_prev = 0
let t_first = 0
let slope_ref = 0
let ratio_prev = 1
let swing_v = -1
while k < k_end
  if vo[k+1] >= level
    let t_cross = (k + (level - vo[k])/(vo[k+1] - vo[k]))*dt
    if band = 0
      let t_first = t_cross
    end
    if band = 10
      let slope_ref = 10*step/(t_cross - t_first)
    end
    if band > 10
      let ratio = step/(t_cross - t_prev)/slope_ref
      if ratio < 0.99
        let frac = (ratio_prev - 0.99)/(ratio_prev - ratio)
        let swing_v = level - 1.5*step + frac*step - 1.0
        break
      end
      let ratio_prev = ratio
    end
    let t_prev = t_cross
    let level = level + step
    let band = band + 1
  end
  let k = k + 1
end
if swing_v < 0
  echo "error: upward slope never fell 1% below its value near VREF"
  quit 1
end

* downward ramp in the same way
let level = $start_down - 0.03
let k = floor(42u/dt)
let k_end = length(vo) - 1
let band = 0
let ratio_prev = 1
let room_below_v = -1
while k < k_end
  if vo[k+1] <= level
    let t_cross = (k + (level - vo[k])/(vo[k+1] - vo[k]))*dt
    if band = 0
      let t_first = t_cross
    end
    if band = 10
      let slope_ref = 10*step/(t_cross - t_first)
    end
    if band > 10
      let ratio = step/(t_cross - t_prev)/slope_ref
      if ratio < 0.99
        let frac = (ratio_prev - 0.99)/(ratio_prev - ratio)
        let room_below_v = 1.0 - (level + 1.5*step - frac*step)
        break
      end
      let ratio_prev = ratio
    end
    let t_prev = t_cross
    let level = level - step
    let band = band + 1
  end
  let k = k + 1
end
if room_below_v < 0
  echo "error: downward slope never fell 1% below its value near VREF"
  quit 1
end

echo "swing_v = $&swing_v"
echo "room_below_v = $&room_below_v"
echo "pedestal_mv = $pedestal"
echo "ctia_current_ua = $current"
.endc
.end
