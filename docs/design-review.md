# Design review

The plan was reviewed twice before and during the first circuit. Each row names the failing
case that the review found, its severity, the fix, and the bench, test or recorded run that
covers it. Figures come from the schematic; the runs that made them are in the README's table
of results and in the design notes.

## First round

| ID | failing case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| DR-1 | 16 dark packets from reset walk VOUT 0.8 V below VREF, out of the CTIA's linear room, so the trim reads a short step | high | dark reads in four groups of four packets, each from reset (about 0.2 V); at least 0.25 V of linear room below VREF at every corner | `ctia_swing` prints `room_below_v`, held by the project's row `ctia_room_below` at every corner; `step` prints `group_excursion_mv` | met on the schematic at tt, ss and ff |
| DR-2 | the residue read falls on the 76th carry, and RST/RST_N released apart count or lose pulses | high | RST and RST_N released on one falling clock edge; pulses stopped by CODE going to 0 synchronously; VOUT read in a quiet gap at least 0.2 us after the last pulse; slope times the actual elapsed time | `channel` counts packets as whole clocks of PULSE (a cut pulse fails the run) and prints `gap_to_read_ns`, held by the row `read_gap` | met at tt |
| DR-3 | with VDET at 0 V the 1 GOhm shunt adds 1.2 nA, counted as packet charge | high | every bench ties VDET to VREF | the benches' detector; `tests/test_residue.py` checks the residue formula against a known shunt current | done |
| DR-4 | slope read above VREF and packets below it leave the CTIA's gain error in the residue | medium | slope and packet step share one output window (photocurrent up 0.8 V, 16 packets back down) | `channel` writes both windows' levels to its reads | met at tt |
| DR-5 | the residue shares, added as RSS, hide a linear sum over 5 mV; default tolerances allow mV | medium | linear residue budget of 3.75 mV; every deck sets reltol 1e-4 and a maximum step | tolerance run in the design notes | see the design notes |
| DR-6 | keeping a bit only while under 50 mV truncates by up to an LSB; the 16-packet step compared with 50 mV drops every bit; no settle wait; end codes accepted | high | per-packet step compared; code+1 read and the nearer kept; TRIM settles 10 us before each read; end codes fail | `tests/test_trim.py` on written step tables in `tests/cases/`; `make trim` prints `settle_check_lsb` | met; 0.0006 LSB at tt |
| DR-7 | a start-up ratio of two dead runs reads 1.0, and a `.op` can settle in the zero state | high | the ratio is taken against the running state's design current (.ic); 1 us and 1 ms ramps; every bench checks the bias first | `ctia_startup`; every bench quits when NBIAS is dead; the planted fault `bias_no_startup` (start-up branch removed) | met, and the fault is caught: the ratio reads 5e-5 at tt and 2e-7 at ss, while leakage still starts the core at ff, 85 C |
| DR-8 | the S/H gain calibrated away from the read levels, and a bias that drops with the gate, err by up to 0.3% | medium | gain from a VREF step of -0.2 V at the read levels with the reads' SAMPLE timing; PMOS follower n-well tied to its source; bias held until the gate has opened | `sh_gain` prints the gain at VREF and at VREF - 0.2 V, held by the row `sh_gain_match` (0.3%) | met at tt |
| DR-9 | the packets' own charge noise, 0.84 mV at Vov 0.3 V, is left out of the noise budget | medium | M1 at Vov near 0.6 V; the term N x 2kT(2/3)gm T added by hand | `noise` prints `packet_noise_uv` on its own line | printed; the stretch row is not met |
| DR-10 | a slow NMOS input on 1.08 V logic against fast PMOS at 3.6 V, -20 C is in no corner | medium | crossing run before the corners close | level shifter bench, run at sf, -20 C, 1.08 V / 3.6 V and at fs, 85 C, 1.32 V / 3.0 V (design notes); the crossing runs of the other blocks come with the corner work | run for every block; the crossing table is in the design notes |

## Second round

| case | failing case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| R2-1 | the S/H only had to work from VREF - 0.25 V to VREF, so a residue above VREF could clip at ss, 3.0 V, -20 C | high | the S/H range is VREF - 0.25 V to VREF + 1.0 V at every corner; VREF is 1.0 V and the PMOS follower is sized for 2.0 V at ss | `sample_hold` samples both ends and the levels between, held by the row `sh_range`; `channel` reads SHOUT at the residue and fails beyond 2 mV, held by the row `sh_residue` | fixed |
| R2-2 | the 10 ms frame with twenty 0.2% steps is undefined and would overrun the integrator, while a linear model still passes | medium | define the frame's background, code, steps and resets so that VOUT stays in range; the model gets the measured output limits and reports a clipped frame | the model and its tests: `tests/test_model.py` holds a clipped frame reported as clipped; the README's frame schedule keeps VOUT between VREF and VREF + 0.57 V at tt | fixed |
| R2-3 | stopping the pulses with RST_N cuts the 76th packet, which still counts | high | CODE goes to 0 synchronously and the pulse in flight runs its full clock; RST_N is kept for the reset phase | `channel` stops CODE at 64.5 us, inside the 76th pulse (64.45 to 64.55 us), and fails on a fractional pulse count | fixed |
| R2-4 | the rate bench starts each group from rest, so M1's gate has not reached its steady state at 5 MHz | medium | before every group, pulses run at the test rate for 10 us with RST closed. Each group pauses the pulses for 0.8 us around RST's opening and again before its second read (CODE at 0 synchronously, so the accumulator keeps its phase), because a read needs the CTIA settled and a 5 MHz gap is 100 ns | `rate` | fixed |

## Review of the drawn-core and model plans

| ID | failing case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| DR-11 | the DAC's fingers as separate devices make every channel deck about ten times slower | high | each series level is drawn as fingers whose inner nodes are joined, so the schematic keeps its `ng` form; `layout/merge_fingers.py` merges each group of parallel fingers back into one device (summed width and junctions, `ng` set, never `m`), and every drawn cell is signed off through `extracted` on that netlist | `make extracted` prints the finger and device counts; the `step` deck's time at tt before and after the layout key is in the design notes | done: 790 fingers into 40 devices for the DAC |
| DR-12 | no CI time is left for the model | high | the drawn-core work leaves CI at 25 minutes or less on 8 cores | each bench's CPU time and the CI time in the design notes (CI time) | met: 23.8 minutes on 8 cores with the model and the flow |
| DR-13 | a circuit fault in a drawn cell changes nothing that is simulated | medium | circuit faults go into blocks that stay schematics; slips in drawn cells go into the drawing script and are aimed at LVS | the fault `bias_no_startup` in the bias (a schematic) and `dac_bit_weight` in `layout/draw_core.py` | done |
| DR-14 | dummies drawn as unit chains keep floating inner nodes and fail LVS | medium | every dummy finger has source, drain, gate and body on one rail (VDDA in the subtractor, VSS in the DAC) | LVS of the subtractor and the DAC | done: LVS matches |
| DR-15 | a layout fault built with `make layout` fails its own build | medium | `make gds` only draws; `make layout` draws, extracts and runs the analog sign-offs; the layout fault builds with `make gds` and names `lvs` | the fault `dac_bit_weight` of `signoff/trim_dac.toml` | caught |

## Review of the first channel

| case | failing case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| R3-1 | the DAC gave 0.810 x IREF at code 0 (62/77), short of the -20% that the specification asks for | high | diode of 70 units and a fixed part of 54, so code 0 is 54/70 and code 31 is 85/70 of IREF, with the LSB at 1.43% | `dac_range` on the DAC alone, held at 20% or more on both ends by the row `dac_range` of `signoff/trim_dac.toml` at every corner and both temperature ends | met: 21.8% at least (schematic and extracted) |
| R3-2 | M1 and its PMOS diode sat in two cells, so the pair that sets every packet could not be drawn as one matched structure | high | the diode moved into the subtractor (its ports are unchanged); M1's unit is drawn in the middle of the diode's ten with a dummy row at each end | the subtractor's layout and its LVS | done |
| R3-3 | PH's edge couples through M3 into D, so each packet carries an edge charge that scales with VDDA while the trim runs at one supply | medium | none needed: the packet moves by 0.27% at most from the trim supply to the other end, inside the 0.5% that would call for cutting the edge charge | recorded run of the trim and the step at both supply ends, in the design notes, repeated on the redrawn subtractor (0.27% at most) | recorded |
| R3-4 | the level shifter's width change with rate was printed but held by no row | medium | row `width_rate_change` of `signoff/level_shifter.toml`, within -0.5 to +0.5 ns at every corner with VDDL at the corner's own value | `level_shifter` on the extracted shifter | met |
| R3-5 | the subtractor was never judged alone | medium | bench `subtractor`: IN and VB held at 1.0 V, 1.0 uA into the diode, PH and PHB with the level shifter's edges through 500 Ohm; it prints the packet charge at 1 and 5 MHz and the change | row `subtractor_rate` of `signoff/subtractor.toml`, at most 0.5% | met on the extracted subtractor |

## Review of the plans beyond the specification

| ID | failing case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| R4-1 | a load capacitor at VOUT for noise adds its current to the OTA's output on every ramp, and IN's offset and the read's lag grow with it | high | no load capacitor: the attempt with 200 fF and twice the CTIA's current read -6.09 mV at 50 nA (tt) and was not kept; the trade is recorded as design points in the design notes | `channel` and `channel_max_rate` at tt, ss and ff for every noise attempt (design notes, Output noise) | kept design: -0.31 mV at 20 nA and -3.35 mV at 50 nA at tt, 48.5 uW |
| R4-2 | IN's level under a background moves the charge that D's capacitance adds to every packet | high | the switches' well moved from D to VB and D holds a 2 fF MIM, so C_D is 4.0 to 4.2 fF on the extracted subtractor against 12.1 fF with the well's junction on D; a ninth CTIA tail unit for input gm | cause run (dark against 50 nA packets, charge into IN, IN's levels) at tt, ss and ff in the design notes; row `residue_max_rate` | met: C_D x (VB - V_IN between packets) is 1.2, 1.8 and 0.7 aC at tt, ss and ff against 2 aC |
| R4-3 | drawing the bias and the S/H leaves the planted circuit faults in schematics that nothing simulates | medium | each fault becomes the same slip in the schematic and in the drawing, built with `make extracted`; a layout fault `sh_pwell_open` for the S/H's isolated p-well | the faults `bias_no_startup` and `sh_well_vdda` of `signoff run signoff/obels.toml` on the extracted bias and S/H, and `sh_pwell_open` of `signoff run signoff/sample_hold.toml` (design notes, Layout) | done: the bias ratio reads 2.3e-7 at ss, `sh_gain_match` 0.35% at ss, and LVS fails with SHOUT on the substrate |
| R4-4 | one trim search on 16 full pixels takes about 10,000 CPU-seconds | medium | the column's trim and spread rows run on the column of packet sources (sixteen packet paths, each IN held), scaled by one pixel alone at the column's far end; the whole column runs only `column_read` in CI and the whole-column step read of `make trim-column` outside it | each column bench's CPU-seconds in the design notes (Column benches); `column_trim`, `column_spread` and `column_read` of `signoff/column.toml` | done: the column's configuration takes about 4,300 CPU-seconds, its trim 290 to 340 s a corner |
| R4-5 | a slower VGS1 makes the 10 us trim wait too short | high | the trim waits 20 us after a TRIM change, at least seven of VGS1's time constants | row `vgs1_settle` (time constant at most 2.85 us) at tt, ss and ff; the two-read check after an MSB change at ss, -20 C (design notes, Trim wait); for the column, `column_trim` waits 30 us after each TRIM change (60 us with the first 10:1 reference) and the row `column_vgs1_settle` holds VGS1's time constant with sixteen gates to 4.28 us; `make trim-column CORNER=ss` reads the two-read check at ss, -20 C | met: 2.39 us at worst (ff); the two reads at ss, -20 C agree to better than 0.0001 LSB; column: 2.6 to 3.2 us on the tiles (5.8 to 7.3 us with the first 10:1 reference), and the two reads agree within 0.0027 LSB at ss, -20 C on the tiles (design notes, Column benches; Noise common to the column) |
| R4-6 | the residue error grows about with the square of the background, past +-5 mV at the top rate | high | the cause removed as in R4-2; row `residue_max_rate` at 50 nA with code 32768 | `residue_max_rate` at tt, ss and ff on the extracted core | met: -0.66, -1.22 and +0.01 mV at tt, ss and ff with all six cells extracted (commit e63f09b; -3.35, -3.42 and -2.42 mV with three) |
| R4-7 | the noise bench's gm of M1 at ss was suspect | medium | the finite difference is removed: the packets' term comes from `.noise` of M1's drain current weighted by the pulse train (`obels/noise.py`), checked once by a seeded transient | `noise` at tt, ss and ff; `make noise-check` (design notes, Output noise) | done: the transient gives 1.02 times the weighting; the stretch row stays unmet (1,058, 973 and 1,155 uV), out of reach |
| R4-8 | the n-well of M2 and M3 tied to D put a junction on D that no run saw | high | the well is tied to VB, a driven net; its junction (9.8 fF at 1 V by the kit's `ddnwpsub`) no longer moves with IN | the cause run with the junction added on the landed channel (-8.69 mV at 50 nA, tt) in the design notes; LVS of the redrawn subtractor | done |

## Review of the column's drawing, its release and its shared noise

| ID | failing case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| R5-1 | the reset's release charge set the 20 nA residue error and hid the background term at 50 nA | high | the reset's PMOS, which never conducts at VOUT near 1 V, replaced by an NMOS charge dummy on RSTB (switch 0.6/0.45 um, dummy 0.3/0.55 um), and IN's couplings to RST and RSTB made equal in the drawing (74 and 71 aF in the tile); the S/H window that ends 0.3 us before the opening adds +1.35 to +1.6 mV, shown by runs and left as the schedule is | row `reset_release` of `signoff/obels.toml` (VOUT against the ideal ramp 0.4 us after RST opens under 20 nA) at tt, ss and ff on the extracted CTIA; `make residue-sweep` at 5, 20, 35 and 50 nA, tt, ss and ff (design notes, Reset release) | met: -0.09, -0.08 and -0.09 fC (release row, extracted); the sweep within 3.75 mV at every point (+1.46 to -2.35 mV) |
| R5-2 | the noise that VGS1 carries is common to every pixel of a column | high | the reference diode at 60 times an M1 and IREF at 6 uA | row `column_common_noise` of `signoff/column.toml` | met: 6.4, 6.7 and 6.0% of a pixel's whole noise at tt, ss and ff (18.5 to 19.3% with the first 10:1 reference) |
| R5-3 | over the 40 us run's band the common noise looks small, but a frame sees it from 100 Hz | high | the common part from two `.noise` runs on a pixel pair (S_common = S_a - S_(a-b)/2), weighted by the pulse train from 100 Hz to 1 GHz (`obels/column_noise.py`, tested); cut at the source, as R5-2 | `benches/column_noise.sp` at tt, ss and ff; `tests/test_column_noise.py` | done (design notes, Noise common to the column) |
| R5-4 | redrawing IN's neighbourhood alone could not bring the release within 0.1 fC | high | the balance made inside the CTIA, schematic and drawing, with the cause shown first by runs (PMOS against NMOS charge, RSTB's edge, the drawn devices, the S/H window) | as R5-1 | met: the dark opening's charge alone -0.010, -0.012 and -0.002 fC; `residue_max_rate` -1.99, -2.01 and -2.35 mV at tt, ss and ff |
| R5-5 | CI could not hold the column, the tiles and the new rows in 40 minutes | medium | each new bench timed before its rows were fixed; the column's trim wait cut to 30 us by the faster VGS1; the drawn column's DRC, LVS and extraction (64 CPU-s) run in CI | each bench's CPU-seconds and CI's time on a clean clone in the design notes (Column on its drawn tiles, CI time) | met: `.ci/run` on a clean clone of 571ef30 in 35.7 minutes and 14,240 CPU-seconds on 8 cores (about 119 minutes on two cores, at the 120-minute limit) |
| R5-7 | a 1.2 V row select cannot pass the read line's 0.75 to 2.0 V | high | each pixel's row select driven by a level shifter of its own on VDDA, drawn in the tile; the pixel's logic as a block of the tile's pitch is the next step | LVS of the tile `pixel` with its row-select driver (`signoff/pixel.toml`), and of the whole drawn column (`signoff/column_layout.toml`) | driver drawn and matched; the logic block is not built yet |

## Review of the documents

| ID | failing case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| R6-1 | the 50 nA residue rows read as a trimmed part's, but hold TRIM at 16 | medium | the README and the datasheet say so, and give the trimmed packet's reach at ff | `channel` at ff (Cf) | done |
| R6-2 | `ctia_loop` put 0.3 pF on VOUT, which raised the phase margin by about 12 deg | high | VOUT loaded by the S/H and its wire as in the channel | row `ctia_phase_margin` | met: 70.7 deg at worst (ff) |
| R6-3 | no wait after power-up was stated | medium | 30 us for the channel, 25 us for the column, beside TRIM's wait | `make power-up` at tt, ss and ff | done |
