* OBELS subtractor packet charge at 1 MHz and 5 MHz

* supplies, held input and steering level, and the DAC's current into the diode
VDDA VDDA 0 {vdd}
VIN IN 0 1.0
VB VB 0 1.0
IDAC VGS1 0 1u

* switch gates with the extracted level shifter's edges at tt
* The switch-off edge rises in 0.3 ns, 0.55 ns after the pulse edge, and the switch-on edge
* falls in 1.4 ns, 3.35 ns after it. Twelve pulses at 1 MHz from 1 us, then forty at 5 MHz
* from 13 us, each source pair in series.
.param tr=0.3n tf=1.4n doff=0.55n don=3.35n
.param ph_width={100n+don-doff-tr} phb_width={100n+doff-don-tf}
VPH1 PHS PHM PULSE(0 {vdd} {1u+doff} {tr} {tf} {ph_width} 1u 12)
VPH5 PHM 0 PULSE(0 {vdd} {13u+doff} {tr} {tf} {ph_width} 200n 40)
VPHB1 PHBS PHBM PULSE({vdd} 0 {1u+don} {tf} {tr} {phb_width} 1u 12)
VPHB5 PHBM 0 PULSE(0 {-vdd} {13u+don} {tf} {tr} {phb_width} 200n 40)
RPH PHS PH 500
RPHB PHBS PHB 500

Xdut VDDA IN VB PH PHB VGS1 subtractor

.option reltol=1e-5 method=gear gmin=1e-15
.control
set num_threads=1
set numdgt=10
save i(vin) v(VGS1) v(PH) v(PHB) v(xdut.D)
tran 0.5n 21u 0 0.5n

* charge into IN over the last three pulses at each rate, 20 ns before to 180 ns after each
let q1 = 0
let q5 = 0
foreach k 9 10 11
  let t0 = 1u + $k*1u - 20n
  let t1 = t0 + 200n
  meas tran qa integ i(vin) from=$&t0 to=$&t1 > /dev/null
  let q1 = q1 + qa
end
foreach k 37 38 39
  let t0 = 13u + $k*200n - 20n
  let t1 = t0 + 200n
  meas tran qb integ i(vin) from=$&t0 to=$&t1 > /dev/null
  let q5 = q5 + qb
end
let q1mhz_fc = q1/3*1e15
let q5mhz_fc = q5/3*1e15
if q1mhz_fc < 5 | q5mhz_fc < 5
  echo "subtractor: no packet reached IN ($&q1mhz_fc fC, $&q5mhz_fc fC)"
  quit 1
end
let change_pct = abs(q5mhz_fc - q1mhz_fc)/q1mhz_fc*100
meas tran d_peak max v(xdut.D) from=10u to=10.2u > /dev/null
echo "q1mhz_fc = $&q1mhz_fc"
echo "q5mhz_fc = $&q5mhz_fc"
echo "change_pct = $&change_pct"
echo "d_peak_v = $&d_peak"
.endc
.end
