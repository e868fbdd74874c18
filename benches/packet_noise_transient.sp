* OBELS packet charge noise in a seeded transient of the subtractor

* supplies, held input and steering level, and the DAC's current into the diode
VDDA VDDA 0 {vdd}
VIN IN 0 1.0
VB VB 0 1.0
IDAC VGS1 0 1u

* white current beside M1, into D
* A Gaussian value held for each ts: one-sided S = 2 sigma^2 ts. A 100 ns packet takes 50 values,
* so its variance is S T/2 to within ts/(3T), under 1%. s_white: M1's white level at tt (noise
* bench, 1 to 3 MHz); obels.noise_check sets the corner's, or 0 for the quiet run, whose time steps
* then stay those of the noisy runs. Its seed goes before signoff's header: ngspice keeps the first.
.param s_white=6.76e-27 ts=2n
.param noise_sigma={sqrt(s_white/(2*ts))}
INOISE VDDA xdut.D TRRANDOM(2 {ts} 0 {noise_sigma} 0)

* switch gates of the residue run: 76 packets of code 12452 over 400 clocks, through 500 Ohm
* Pulse k starts at (edge_k + 0.5) x 100 ns; the edges are the extracted level shifter's at tt, as in
* benches/subtractor.sp: PH rises 0.55 ns after the start in 0.3 ns and falls 3.35 ns after the end in
* 1.4 ns, PHB falls 3.35 ns after the start in 1.4 ns and rises 0.55 ns after the end in 0.3 ns.
* Written by python3 -m obels.noise_check --pwl, which checks them before every run.
VPH PHS 0 PWL(0 0
+ 550.55n 0 550.85n {vdd} 653.35n {vdd} 654.75n 0
+ 1050.55n 0 1050.85n {vdd} 1153.35n {vdd} 1154.75n 0
+ 1550.55n 0 1550.85n {vdd} 1653.35n {vdd} 1654.75n 0
+ 2150.55n 0 2150.85n {vdd} 2253.35n {vdd} 2254.75n 0
+ 2650.55n 0 2650.85n {vdd} 2753.35n {vdd} 2754.75n 0
+ 3150.55n 0 3150.85n {vdd} 3253.35n {vdd} 3254.75n 0
+ 3650.55n 0 3650.85n {vdd} 3753.35n {vdd} 3754.75n 0
+ 4250.55n 0 4250.85n {vdd} 4353.35n {vdd} 4354.75n 0
+ 4750.55n 0 4750.85n {vdd} 4853.35n {vdd} 4854.75n 0
+ 5250.55n 0 5250.85n {vdd} 5353.35n {vdd} 5354.75n 0
+ 5750.55n 0 5750.85n {vdd} 5853.35n {vdd} 5854.75n 0
+ 6350.55n 0 6350.85n {vdd} 6453.35n {vdd} 6454.75n 0
+ 6850.55n 0 6850.85n {vdd} 6953.35n {vdd} 6954.75n 0
+ 7350.55n 0 7350.85n {vdd} 7453.35n {vdd} 7454.75n 0
+ 7850.55n 0 7850.85n {vdd} 7953.35n {vdd} 7954.75n 0
+ 8450.55n 0 8450.85n {vdd} 8553.35n {vdd} 8554.75n 0
+ 8950.55n 0 8950.85n {vdd} 9053.35n {vdd} 9054.75n 0
+ 9450.55n 0 9450.85n {vdd} 9553.35n {vdd} 9554.75n 0
+ 9950.55n 0 9950.85n {vdd} 10053.35n {vdd} 10054.75n 0
+ 10550.55n 0 10550.85n {vdd} 10653.35n {vdd} 10654.75n 0
+ 11050.55n 0 11050.85n {vdd} 11153.35n {vdd} 11154.75n 0
+ 11550.55n 0 11550.85n {vdd} 11653.35n {vdd} 11654.75n 0
+ 12150.55n 0 12150.85n {vdd} 12253.35n {vdd} 12254.75n 0
+ 12650.55n 0 12650.85n {vdd} 12753.35n {vdd} 12754.75n 0
+ 13150.55n 0 13150.85n {vdd} 13253.35n {vdd} 13254.75n 0
+ 13650.55n 0 13650.85n {vdd} 13753.35n {vdd} 13754.75n 0
+ 14250.55n 0 14250.85n {vdd} 14353.35n {vdd} 14354.75n 0
+ 14750.55n 0 14750.85n {vdd} 14853.35n {vdd} 14854.75n 0
+ 15250.55n 0 15250.85n {vdd} 15353.35n {vdd} 15354.75n 0
+ 15750.55n 0 15750.85n {vdd} 15853.35n {vdd} 15854.75n 0
+ 16350.55n 0 16350.85n {vdd} 16453.35n {vdd} 16454.75n 0
+ 16850.55n 0 16850.85n {vdd} 16953.35n {vdd} 16954.75n 0
+ 17350.55n 0 17350.85n {vdd} 17453.35n {vdd} 17454.75n 0
+ 17850.55n 0 17850.85n {vdd} 17953.35n {vdd} 17954.75n 0
+ 18450.55n 0 18450.85n {vdd} 18553.35n {vdd} 18554.75n 0
+ 18950.55n 0 18950.85n {vdd} 19053.35n {vdd} 19054.75n 0
+ 19450.55n 0 19450.85n {vdd} 19553.35n {vdd} 19554.75n 0
+ 19950.55n 0 19950.85n {vdd} 20053.35n {vdd} 20054.75n 0
+ 20550.55n 0 20550.85n {vdd} 20653.35n {vdd} 20654.75n 0
+ 21050.55n 0 21050.85n {vdd} 21153.35n {vdd} 21154.75n 0
+ 21550.55n 0 21550.85n {vdd} 21653.35n {vdd} 21654.75n 0
+ 22150.55n 0 22150.85n {vdd} 22253.35n {vdd} 22254.75n 0
+ 22650.55n 0 22650.85n {vdd} 22753.35n {vdd} 22754.75n 0
+ 23150.55n 0 23150.85n {vdd} 23253.35n {vdd} 23254.75n 0
+ 23650.55n 0 23650.85n {vdd} 23753.35n {vdd} 23754.75n 0
+ 24250.55n 0 24250.85n {vdd} 24353.35n {vdd} 24354.75n 0
+ 24750.55n 0 24750.85n {vdd} 24853.35n {vdd} 24854.75n 0
+ 25250.55n 0 25250.85n {vdd} 25353.35n {vdd} 25354.75n 0
+ 25750.55n 0 25750.85n {vdd} 25853.35n {vdd} 25854.75n 0
+ 26350.55n 0 26350.85n {vdd} 26453.35n {vdd} 26454.75n 0
+ 26850.55n 0 26850.85n {vdd} 26953.35n {vdd} 26954.75n 0
+ 27350.55n 0 27350.85n {vdd} 27453.35n {vdd} 27454.75n 0
+ 27850.55n 0 27850.85n {vdd} 27953.35n {vdd} 27954.75n 0
+ 28450.55n 0 28450.85n {vdd} 28553.35n {vdd} 28554.75n 0
+ 28950.55n 0 28950.85n {vdd} 29053.35n {vdd} 29054.75n 0
+ 29450.55n 0 29450.85n {vdd} 29553.35n {vdd} 29554.75n 0
+ 29950.55n 0 29950.85n {vdd} 30053.35n {vdd} 30054.75n 0
+ 30550.55n 0 30550.85n {vdd} 30653.35n {vdd} 30654.75n 0
+ 31050.55n 0 31050.85n {vdd} 31153.35n {vdd} 31154.75n 0
+ 31550.55n 0 31550.85n {vdd} 31653.35n {vdd} 31654.75n 0
+ 32150.55n 0 32150.85n {vdd} 32253.35n {vdd} 32254.75n 0
+ 32650.55n 0 32650.85n {vdd} 32753.35n {vdd} 32754.75n 0
+ 33150.55n 0 33150.85n {vdd} 33253.35n {vdd} 33254.75n 0
+ 33650.55n 0 33650.85n {vdd} 33753.35n {vdd} 33754.75n 0
+ 34250.55n 0 34250.85n {vdd} 34353.35n {vdd} 34354.75n 0
+ 34750.55n 0 34750.85n {vdd} 34853.35n {vdd} 34854.75n 0
+ 35250.55n 0 35250.85n {vdd} 35353.35n {vdd} 35354.75n 0
+ 35750.55n 0 35750.85n {vdd} 35853.35n {vdd} 35854.75n 0
+ 36350.55n 0 36350.85n {vdd} 36453.35n {vdd} 36454.75n 0
+ 36850.55n 0 36850.85n {vdd} 36953.35n {vdd} 36954.75n 0
+ 37350.55n 0 37350.85n {vdd} 37453.35n {vdd} 37454.75n 0
+ 37850.55n 0 37850.85n {vdd} 37953.35n {vdd} 37954.75n 0
+ 38450.55n 0 38450.85n {vdd} 38553.35n {vdd} 38554.75n 0
+ 38950.55n 0 38950.85n {vdd} 39053.35n {vdd} 39054.75n 0
+ 39450.55n 0 39450.85n {vdd} 39553.35n {vdd} 39554.75n 0
+ 39950.55n 0 39950.85n {vdd} 40053.35n {vdd} 40054.75n 0
+ )
VPHB PHBS 0 PWL(0 {vdd}
+ 553.35n {vdd} 554.75n 0 650.55n 0 650.85n {vdd}
+ 1053.35n {vdd} 1054.75n 0 1150.55n 0 1150.85n {vdd}
+ 1553.35n {vdd} 1554.75n 0 1650.55n 0 1650.85n {vdd}
+ 2153.35n {vdd} 2154.75n 0 2250.55n 0 2250.85n {vdd}
+ 2653.35n {vdd} 2654.75n 0 2750.55n 0 2750.85n {vdd}
+ 3153.35n {vdd} 3154.75n 0 3250.55n 0 3250.85n {vdd}
+ 3653.35n {vdd} 3654.75n 0 3750.55n 0 3750.85n {vdd}
+ 4253.35n {vdd} 4254.75n 0 4350.55n 0 4350.85n {vdd}
+ 4753.35n {vdd} 4754.75n 0 4850.55n 0 4850.85n {vdd}
+ 5253.35n {vdd} 5254.75n 0 5350.55n 0 5350.85n {vdd}
+ 5753.35n {vdd} 5754.75n 0 5850.55n 0 5850.85n {vdd}
+ 6353.35n {vdd} 6354.75n 0 6450.55n 0 6450.85n {vdd}
+ 6853.35n {vdd} 6854.75n 0 6950.55n 0 6950.85n {vdd}
+ 7353.35n {vdd} 7354.75n 0 7450.55n 0 7450.85n {vdd}
+ 7853.35n {vdd} 7854.75n 0 7950.55n 0 7950.85n {vdd}
+ 8453.35n {vdd} 8454.75n 0 8550.55n 0 8550.85n {vdd}
+ 8953.35n {vdd} 8954.75n 0 9050.55n 0 9050.85n {vdd}
+ 9453.35n {vdd} 9454.75n 0 9550.55n 0 9550.85n {vdd}
+ 9953.35n {vdd} 9954.75n 0 10050.55n 0 10050.85n {vdd}
+ 10553.35n {vdd} 10554.75n 0 10650.55n 0 10650.85n {vdd}
+ 11053.35n {vdd} 11054.75n 0 11150.55n 0 11150.85n {vdd}
+ 11553.35n {vdd} 11554.75n 0 11650.55n 0 11650.85n {vdd}
+ 12153.35n {vdd} 12154.75n 0 12250.55n 0 12250.85n {vdd}
+ 12653.35n {vdd} 12654.75n 0 12750.55n 0 12750.85n {vdd}
+ 13153.35n {vdd} 13154.75n 0 13250.55n 0 13250.85n {vdd}
+ 13653.35n {vdd} 13654.75n 0 13750.55n 0 13750.85n {vdd}
+ 14253.35n {vdd} 14254.75n 0 14350.55n 0 14350.85n {vdd}
+ 14753.35n {vdd} 14754.75n 0 14850.55n 0 14850.85n {vdd}
+ 15253.35n {vdd} 15254.75n 0 15350.55n 0 15350.85n {vdd}
+ 15753.35n {vdd} 15754.75n 0 15850.55n 0 15850.85n {vdd}
+ 16353.35n {vdd} 16354.75n 0 16450.55n 0 16450.85n {vdd}
+ 16853.35n {vdd} 16854.75n 0 16950.55n 0 16950.85n {vdd}
+ 17353.35n {vdd} 17354.75n 0 17450.55n 0 17450.85n {vdd}
+ 17853.35n {vdd} 17854.75n 0 17950.55n 0 17950.85n {vdd}
+ 18453.35n {vdd} 18454.75n 0 18550.55n 0 18550.85n {vdd}
+ 18953.35n {vdd} 18954.75n 0 19050.55n 0 19050.85n {vdd}
+ 19453.35n {vdd} 19454.75n 0 19550.55n 0 19550.85n {vdd}
+ 19953.35n {vdd} 19954.75n 0 20050.55n 0 20050.85n {vdd}
+ 20553.35n {vdd} 20554.75n 0 20650.55n 0 20650.85n {vdd}
+ 21053.35n {vdd} 21054.75n 0 21150.55n 0 21150.85n {vdd}
+ 21553.35n {vdd} 21554.75n 0 21650.55n 0 21650.85n {vdd}
+ 22153.35n {vdd} 22154.75n 0 22250.55n 0 22250.85n {vdd}
+ 22653.35n {vdd} 22654.75n 0 22750.55n 0 22750.85n {vdd}
+ 23153.35n {vdd} 23154.75n 0 23250.55n 0 23250.85n {vdd}
+ 23653.35n {vdd} 23654.75n 0 23750.55n 0 23750.85n {vdd}
+ 24253.35n {vdd} 24254.75n 0 24350.55n 0 24350.85n {vdd}
+ 24753.35n {vdd} 24754.75n 0 24850.55n 0 24850.85n {vdd}
+ 25253.35n {vdd} 25254.75n 0 25350.55n 0 25350.85n {vdd}
+ 25753.35n {vdd} 25754.75n 0 25850.55n 0 25850.85n {vdd}
+ 26353.35n {vdd} 26354.75n 0 26450.55n 0 26450.85n {vdd}
+ 26853.35n {vdd} 26854.75n 0 26950.55n 0 26950.85n {vdd}
+ 27353.35n {vdd} 27354.75n 0 27450.55n 0 27450.85n {vdd}
+ 27853.35n {vdd} 27854.75n 0 27950.55n 0 27950.85n {vdd}
+ 28453.35n {vdd} 28454.75n 0 28550.55n 0 28550.85n {vdd}
+ 28953.35n {vdd} 28954.75n 0 29050.55n 0 29050.85n {vdd}
+ 29453.35n {vdd} 29454.75n 0 29550.55n 0 29550.85n {vdd}
+ 29953.35n {vdd} 29954.75n 0 30050.55n 0 30050.85n {vdd}
+ 30553.35n {vdd} 30554.75n 0 30650.55n 0 30650.85n {vdd}
+ 31053.35n {vdd} 31054.75n 0 31150.55n 0 31150.85n {vdd}
+ 31553.35n {vdd} 31554.75n 0 31650.55n 0 31650.85n {vdd}
+ 32153.35n {vdd} 32154.75n 0 32250.55n 0 32250.85n {vdd}
+ 32653.35n {vdd} 32654.75n 0 32750.55n 0 32750.85n {vdd}
+ 33153.35n {vdd} 33154.75n 0 33250.55n 0 33250.85n {vdd}
+ 33653.35n {vdd} 33654.75n 0 33750.55n 0 33750.85n {vdd}
+ 34253.35n {vdd} 34254.75n 0 34350.55n 0 34350.85n {vdd}
+ 34753.35n {vdd} 34754.75n 0 34850.55n 0 34850.85n {vdd}
+ 35253.35n {vdd} 35254.75n 0 35350.55n 0 35350.85n {vdd}
+ 35753.35n {vdd} 35754.75n 0 35850.55n 0 35850.85n {vdd}
+ 36353.35n {vdd} 36354.75n 0 36450.55n 0 36450.85n {vdd}
+ 36853.35n {vdd} 36854.75n 0 36950.55n 0 36950.85n {vdd}
+ 37353.35n {vdd} 37354.75n 0 37450.55n 0 37450.85n {vdd}
+ 37853.35n {vdd} 37854.75n 0 37950.55n 0 37950.85n {vdd}
+ 38453.35n {vdd} 38454.75n 0 38550.55n 0 38550.85n {vdd}
+ 38953.35n {vdd} 38954.75n 0 39050.55n 0 39050.85n {vdd}
+ 39453.35n {vdd} 39454.75n 0 39550.55n 0 39550.85n {vdd}
+ 39953.35n {vdd} 39954.75n 0 40050.55n 0 40050.85n {vdd}
+ )
RPH PHS PH 500
RPHB PHBS PHB 500

Xdut VDDA IN VB PH PHB VGS1 subtractor

.csparam cf_v=200f sigma_v={noise_sigma} ts_v={ts}
.option reltol=1e-5 method=gear gmin=1e-15
.control
set num_threads=1
set numdgt=10
save i(vin)
* to 40.2 us: the last packet, at clock 399, ends at 40.05 us
* The step is held to ts; a 0.5 ns step moves the noise charge by 0.03%.
tran 2n 40.2u 0 2n

* charge into IN over the whole run
* integ() keeps all digits of the sum, a meas six
let q_in = integ(i(vin))
let q_in_fc = q_in[length(q_in)-1]*1e15
if q_in_fc < 76*5
  echo "packet_noise_transient: packets missing at IN ($&q_in_fc fC)"
  quit 1
end
let noise_sigma_na = sigma_v*1e9
let sample_s = ts_v
let cf_f = cf_v
print q_in_fc noise_sigma_na sample_s cf_f > packet_noise_reads.txt
echo "q_in_fc = $&q_in_fc"
.endc
.end
