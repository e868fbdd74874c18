# Design notes

Each design failure met while building the channel, with its cause and fix.

## CTIA and bias

- **Loop too slow on the budgeted current.** With six NBIAS units (6 uA at tt) the loop crossed unity at 3.5 MHz at ss, -20 C and 3.7 MHz at tt, with 0.3 pF on VOUT, more than the channel puts there. Wider input devices gained little because the pair is already near 25/V. The tail now has eight units (7.8 uA at tt). `ctia_loop` loads VOUT as the channel does: 10 fF of wire and the S/H, tracking, whose follower drives its 1 pF column line. In this single-stage CTIA the smaller load raises the unity gain and lowers the margin: the loop crosses unity at 10.69, 9.80 and 11.71 MHz with 71.5, 72.2 and 70.7 deg of phase margin at tt, ss and ff (`signoff sim signoff/obels.toml ctia_loop --corner tt,ss,ff`, CTIA, bias and S/H extracted). A copy of the deck with the S/H holding (its floating nodes given 1 TOhm to ground) read 75.1, 75.0 and 74.8 deg, so the bench keeps the S/H tracking.
- **Little room below VREF at ff, 85 C.** With L = 1 um cascodes and an NCAS stack of 0.5/10 um devices, the slope fell by 1% at 0.27 V below VREF at ff, 85 C, because the cascodes needed about 0.13 V there. The cascodes are now 40/2 um, which adds about 6 dB of gain, and the stack uses 8 um devices. Lowering NCAS further buys room but costs gain, since the input pair's drains fall with it (62 dB at ff, -20 C with 7 um devices). The room is then 0.31 V at ff, 85 C, and the gain is at least 71 dB at all five corner and temperature points run.
- **Reset pedestal.** With a 0.6 um PMOS in the reset switch, VOUT jumped by +1.8 mV at tt when RST opened, since the NMOS charge into IN was not cancelled. A 1.25 um PMOS gives +0.03 mV at tt, -0.27 mV at ss and +0.41 mV at ff. The PMOS has since become an NMOS charge dummy (Reset release, below).
- **Core started without its start-up.** With the start-up devices removed, the 1 us supply ramp coupled 8% of VDDA into the core's NMOS gate line through the Cgd of the K devices, and the core ran within 2 us. The zero state could not be reached, so a bench could not have seen a missing start-up. About 0.6 pF of PMOS accumulation capacitance now decouples that line. Without the start-up the core then stays dead after both ramps at tt and ss. At ff, 85 C, leakage still starts it within 1 ms.
- **Start-up that read a dead core as running.** The first detector compared a small PMOS mirror with the leakage of an off NMOS. A dead core still carries a creeping current that the PMOS mirror passes, so the detector read high and disabled the injector. The detector now compares 0.015 of the PMOS current with 0.04 of the NMOS diode current. At low current the K devices draw eight times the diode current, so the pull-up wins only while the core is off. About 5 nA stays in the pull-up once running.
- **Start-up stalled at ss, -20 C, 3.6 V.** The detector's node rose only with the creeping current, so the injector fired 17 us after the 1 us ramp, and the regenerative turn-on then stopped with 'timestep too small'. A 1/2 um PMOS from VDDA to that node now lifts it during the ramp. The core reaches 90% of its current within 0.9 us at every corner run, and the transient completes.
- **Swing window too short.** The upward ramp ran for 25 us and ended at 3.5 V, below the bend at ss with VDDA at 3.6 V, so the bench stopped with an error. It now runs for 33 us.

## Level shifter

- **Rail check that read nothing.** The first bench took the supply level from a vector it had not saved. An `if` on a missing vector is false, so the check that the outputs reach the rails could never fail. The bench now saves the supply nodes and reads them. A run with VDDL at 0.7 V, where the shifter stops at sf, -20 C, now ends with exit code 1.
- **Widths read to six digits.** A `meas` result keeps six significant digits, 1 ps at 2.5 us, and `.option measdgt` changed nothing in ngspice 45. Each output edge is now timed from its own source edge (a delay of about 1 ns), and the source edges are exactly 100 ns apart at 50%.
- **Rate change mixed with mismatch.** The first bench read 1 MHz and 5 MHz on two instances, so a mismatch run would have counted their difference as a rate effect. One instance now sees three pulses at 1 MHz and then three at 5 MHz.
- **Numerical width error.** With reltol 1e-4 the width at ss, -20 C moved by 10 ps and the rate change by 8 ps against a run at reltol 1e-5. The bench uses reltol 1e-5, which agrees with reltol 1e-6 and a 0.1 ns step to 0.02 ps.
- **Switch threshold.** A subtractor switch (w = 1 um, l = 0.5 um, well and source at 1.0 V, 0.1 V across) still passes 0.06 to 1.2 uA over the corners with its gate at 0.3 V (the most at ff, 85 C), and there needs about 0.6 V to fall below 100 nA. Break-before-make is therefore judged at 1.0 V, where the gate reaches the switch's source. The width is read at 0.3 V, and reads the same within 0.1 ps at 0.6 V because both edges rise with the same slope.

The first-cut circuit met its figures at every corner and at both crossings, sf at -20 C with VDDL 1.08 V and VDDA 3.6 V and fs at 85 C with 1.32 V and 3.0 V, run in plain ngspice outside CI. At sf, -20 C, 3.6 V it still switches with VDDL at 0.8 V.

## Sample-and-hold

- **Column line not settled at the opening.** With one NBIAS unit (1 uA) the NMOS follower slewed the 1 pF column line at 1 V/us, so after a 1.25 V step down it was still slewing when the pass gate opened. SHOUT kept falling with the follower cut off and pulled the hold node down by about 10 mV through the follower's gate-to-body capacitance, and the two gains of the trim read differed by 0.27% at tt. The follower now sinks two NBIAS units (2 uA, 2 V/us) and settles inside the 1 us window.
- **Hold droop from gmin.** The hold node fell by 25 to 39 uV/us at tt, in proportion to its level. A DC check of the hold node's devices gave under 1 fA at tt and 0.14 pA at ff, 85 C, so the droop came from ngspice's default gmin of 1 pS across each junction. The bench sets gmin to 1e-15.
- **Floating hold node at the operating point.** With SAMPLE low at t = 0 the operating point failed (gmin and source stepping) and ngspice fell back to a transient start with the hold node near 0 V. The bench now starts inside a sample window.
- **Read check that read nothing.** A check loop named its vectors as `sh_{$&k}`, which `if` does not expand, so it compared nothing and would have passed a failed read. The reads are now stored in one vector and checked with `vecmin`.
- **NBIAS kicked at the opening.** The release delay first discharged its node through a full NBIAS unit, whose drain swung 3 V just as the gate opened, and the follower bias used a full unit too. NBIAS (the bench stand-in, undecoupled) moved 13 mV at the opening and 22 mV at the start of a window. The delay now uses a 0.3 um tail (0.15 uA) into 6 fF, and the follower bias a half unit into a 1:2 mirror. The kick at the opening is now 2.6 mV, and the largest, at the start of a window, 12.7 mV at tt.
- **Little room at the top of the range.** At ss, 3.0 V, -20 C the static gain of the first cut (a 10 um PMOS follower) fell by 1% at VIN = 2.07 V, 70 mV above the range. A 20 um follower lowers Vsg by about 45 mV and moves that point to 2.12 V.
- **Gain rising toward the top on the first layout.** Extracted, the incremental gain ran from 0.987 to 1.002 (`sh_range` 1.36% at tt, -20 C, against 0.14% on the schematic). The SAMPLEB track ran beside the fsrc track, so SAMPLEB coupled 2.22 fF into fsrc against 0.36 fF for SAMPLE; the PMOS pass device stays on longer at higher levels, so more of SAMPLEB's rising edge reached hold through fsrc. With that coupling set equal to SAMPLE's in the netlist the error was 0.15%. Also, the hold track ran over the fsrc well beside the fsrc track (1.90 fF fsrc to hold), which gave 64 uV/us of droop and 0.68% feedthrough. Now SAMPLE and SAMPLEB take the two edge tracks, with stubs alike; fsrc runs between NBIAS and SHOUT; hold runs in Metal2 1.4 um above the follower's well instead of in the channel; and a SHOUT stub separates the pass gate's two strips. Couplings are now SAMPLEB/SAMPLE to fsrc 0.27/0.20 fF, fsrc to hold 0.31 fF and en to hold 0.14 fF. `sh_range` is at most 0.26% (ss, -20 C), with 10 to 15 uV/us of droop and 0.14% feedthrough at tt.

## Subtractor and trim DAC

- **PMOS switches that never turned on.** With their n-well at VDDA, the hv PMOS switches at D (1.0 V) see 2 V of source-to-body bias, and their threshold rose to 1.41 V at ss, -20 C, so a gate at 0 V passed 0.08 pA. The subtractor has no VSS port, so NMOS switches were not an option. M2 and M3 now sit in an n-well tied to D; then they pass 2.5 uA at 50 mV (20 kOhm) at ss, -20 C.
- **DAC with no reference current.** The first netlist named the NMOS diode's gate NG, a node not tied to the IREF port, so every mirror was off and VGS1 sat at 3.1 V. The diode now hangs on IREF itself. A DC sweep in plain ngspice at tt then gave 80.2, 100.4 and 117.9 nA at codes 0, 16 and 31.
- **A double step at the DAC's mid-scale.** The first bits were single devices of w = 0.5, 1, 2, 4 and 8 um. `make trim CORNER=tt` read 48.77 mV at code 15 and 50.08 mV at 16, a step of 2.6% where one LSB is 1.3%: the narrow devices carry less current per um, so the lower bits fell short of the MSB by a whole LSB, and near mid-scale the search could only land within 1.3% of 50 mV. A DC sweep in plain ngspice at tt gave 97.7 and 100.4 nA at codes 15 and 16. Every DAC device is now built of 0.5 um fingers (ng = 2^k for bit k, 62 for the fixed part, 77 for the diode); the same sweep gives an even 1.30 nA a code, 81.0 nA at code 0 and 121.4 nA at code 31.
- **Unit current too small for strong inversion.** A 13 nA unit at Vov 0.5 V needs an L of several hundred um. The mirrors run near Vov 0.15 V with five L = 10 um devices in series (L = 50 um) and scale W per bit. By estimate (the kit's 7 mV um for hv NMOS and gm/I near 9/V) that leaves the DAC a share near 0.2%. The 30-sample run at tt gives 0.58 to 0.59% in all (0.54 to 0.56% before the DAC was built of fingers), over the stretch row's 0.5%; no run has yet split the total by block.

## Channel and logic

- **Slope read during the S/H's start.** The first whole-channel run missed the residue by -55 mV at tt. The S/H window for the first step read began 0.1 us before the second slope read. The PMOS follower's start pulled about 120 nA through its gate capacitance from VOUT, IN moved 1.6 mV, and VOUT sat 10 mV high while the follower slewed, so the slope read 1.3% high. No S/H window now starts within 0.5 us before a VOUT read, and the error at tt is -0.55 mV (`signoff run`, schematic).
- **Packet widths jittered by the co-simulation.** The group steps of one run scattered by 0.35%. The accumulator's input bridge samples the clock only at the simulator's time points, so each clock edge reached the logic up to 0.25 ns late, and a PULSE width could be off by 1.5 ns. Each 1 ns clock edge is now built from two sources in series, with a corner just past its 50% point. A corner is always a time point, so every edge reaches the logic at the same instant. The group steps now agree within 3 uV.
- **d_cosim does not survive a reset.** After `alterparam` and `reset`, the co-simulation came back with no ports (mismatched input counts 18/0), so one deck could not run both rates. The rate bench runs the step bench twice from Python, with the same seed, so a mismatch sample sees the same devices at both rates.
- **S/H in the noise deck.** With the sample-and-hold in the .noise deck, the operating point of the noise analysis fell back to a transient start. The noise deck loads VOUT with the S/H's input capacitance (20 fF) instead; the S/H's own sampled noise is a kT/C term.
- **Pulse count by integration.** The benches count packets as PULSE integrated over a window, in full clocks at VDDL, so a pulse cut short shows as a fraction and fails the run instead of counting as a packet.

## Tolerances

Every deck runs at reltol 1e-4 with a maximum step (`tran 2n ... 20n` in the channel decks).
The tt decks of the sign-off run were run again in plain ngspice with reltol 1e-5, on the
schematic, before the DAC's bits were built of fingers (that change moves M1's current by 1.5%):

| figure | reltol 1e-4 | reltol 1e-5 | change | allowed |
|---|---|---|---|---|
| residue (`channel`, tt) | 220.897 mV | 220.810 mV | 0.09 mV | 0.3 mV |
| residue error (`channel`, tt) | -0.548 mV | -0.545 mV | 0.003 mV | |
| packet step (`step`, tt, 27 C) | 50.0792 mV | 50.0808 mV | 0.003% | 0.02% |

The two reads of the settle check in `make trim CORNER=tt` (code 15, the second after TRIM moved
from code 31) differed by 0.0006 LSB (an LSB is 0.65 mV there), against LSB/10.

## Trim wait

With M1 at Vov 1.2 V the diode's gm halves and VGS1 settles more slowly after a TRIM change.
The bench `vgs1_settle` moves TRIM from code 0 to 16 (the MSB alone) with the subtractor's
nodes held and fits the tail of VGS1's step from 10% to 1%: the time constant is 2.10, 1.88 and
2.39 us at tt, ss and ff on the extracted subtractor and DAC (`signoff run signoff/obels.toml`
in CI, commit da4bb94). The trim's reads after a TRIM change now wait 200 clocks (20 us,
`SETTLE_CLOCKS` in `obels/packet.py`) with CODE at 0, at least seven time constants, and the row
`vgs1_settle` holds the time constant to a seventh of that wait (2.85 us). The two-read check now
reads the found code twice at the run's own temperature, once static and once after TRIM moved
from the far end code, an MSB change away. At ss, -20 C (`OBELS_SETTLE_CHECK=1 signoff sim
signoff/obels.toml step_trimmed --corner ss --at temp=-20`, extracted core) the search kept
code 23 and the read after TRIM moved from code 0 agreed with the static read to better than
0.0001 LSB (`settle_check_lsb = 0.0000`, an LSB being 0.647 mV), against LSB/10, both with the
wait run with pulses at 1 MHz (sixteen 10 um units, eight tail units) and with the kept design
and its wait with CODE at 0: after 20 us, more than ten time constants at that corner, only the
S/H's offset in the first group's reads still differed. Waiting with CODE at 0 instead of with
pulses reads every code of the search at tt the same to 0.0001 mV (`signoff sim
signoff/obels.toml step_trimmed --corner tt --at temp=27`) in fewer simulator steps.

## Packet against the supply (edge charge)

At each switch edge the subtractor's D node jumps from 1.00 V to about 1.67 V for some 3 ns
(`signoff sim signoff/subtractor.toml subtractor --corner tt` prints `d_peak_v = 1.6698`),
because PH's full-swing edge couples through M3 while both switches are off. That charge reaches
IN with every packet and scales with VDDA, while the trim runs at one supply. The production
trim was run at 27 C at each corner's own supply, and the dark step bench then ran with the
code it found at both supply ends, on the schematic (`signoff sim signoff/obels.toml step
--corner C --samples 0 --at temp=27 --at vdd=... --at trim=CODE`):

| corner | trim supply | code | step at trim supply | other end | step there | change |
|---|---|---|---|---|---|---|
| tt | 3.3 V | 16 | 50.187 mV | 3.0 V / 3.6 V | 50.133 / 50.246 mV | -0.11% / +0.12% |
| ss | 3.0 V | 23 | 50.172 mV | 3.6 V | 50.288 mV | +0.23% |
| ff | 3.6 V | 9 | 50.219 mV | 3.0 V | 50.084 mV | -0.27% |

The largest change, 0.27% at ff, is inside the 0.5% that would call for cutting the edge charge
at its cause, so the switches were left as they are. The trim codes came from `signoff sim
signoff/obels.toml step_trimmed --corner C --at temp=27` (tt 16 at 50.19 mV, ss 23 at 50.16 mV,
ff 9 at 50.21 mV), after the DAC was resized to a diode of 70 units and a fixed part of 54.

The runs were repeated on the kept design (switches in the VB well, D's MIM, M1 as eight 20 um
units, extracted core), with the codes of CI's trim at 27 C (tt 16, ss 23, ff 9) and TRIM static
(`--at trim=CODE --at trim_prev=CODE`; without `trim_prev` TRIM moves from code 16 at 200 ns and
the step bench's one-pulse pre-run leaves it unsettled): tt 50.025 / 50.091 / 50.150 mV at 3.0 /
3.3 / 3.6 V (-0.13% / +0.12%), ss 50.026 mV at 3.0 V and 50.161 mV at 3.6 V (+0.27%), ff
50.102 mV at 3.6 V and 49.974 mV at 3.0 V (-0.26%). The gate edges now couple 13 aF each into D
instead of 124 aF, yet the change with the supply is the same, so most of it comes from
elsewhere than D's edge charge; it stays inside the 0.5% that would call for a fix.

## Layout

`layout/draw_core.py` draws the six analog cells with the kit's PCells (`make gds`): the
subtractor, the DAC and the level shifter in its own body, the CTIA, its bias and the S/H from
`layout/ctia_cell.py`, `layout/ctia_bias_cell.py` and `layout/sample_hold_cell.py`. `make
extracted` extracts each with `signoff extract` and merges its parallel fingers with
`layout/merge_fingers.py`. Each cell's configuration signs off on the merged netlist through
`extracted`, and `signoff/obels.toml` simulates the same netlists in every channel bench.

| cell | area | fingers from Magic | devices after the merge | wiring capacitance |
|---|---|---|---|---|
| subtractor | 2696 um2 (87.8 x 30.7 um) | 99 (80 diode, 8 M1, 8 dummies, 2 switches, 1 MIM) | 19 | 214 fF |
| trim_dac | 8187 um2 (61.7 x 132.6 um) | 790 (775 mirror, 10 dummies, 5 switches) | 40 | 1354 fF |
| level_shifter | 230 um2 (16.8 x 13.7 um) | 12 | 12 | 10 fF |
| ctia_bias | 2936 um2 (135.8 x 21.6 um) | 45 (35 devices, 3 capacitor fingers, 5 MOS and 2 resistor dummies) | 25 | 227 fF |
| ctia | 1949 um2 (42.0 x 46.4 um) | 40 (9 tail, 12 pair, 2 dummies, 8 cascode, 8 mirror, switch and inverter, 1 MIM) | 14 | 103 fF |
| sample_hold | 840 um2 (46.2 x 18.2 um) | 17 (15 MOS, 2 MIM) | 14 | 46 fF |

Areas and capacitances are the `area_um2` and `wiring_fF` figures of `signoff run
signoff/CELL.toml`. The dummies, whose four terminals are one net, are dropped by the merge as
LVS drops them, and the MIM is kept as it is. The subtractor with M1 at Vov 1.2 V is drawn as
two stacked blocks of eleven rows (dummy, five diode rows, M1's row, five diode rows, and the
mirror image above), each row four series gates of 20 um on 0.75 um fingers. The lower block
holds levels A to D and the upper block levels E to H, run back, so each M1 row sits on the
centroid of its levels' diode fingers. The switches stand upright at the left in their VB well,
with D leaving their shared drain along the axis between the two gates, so PH and PHB each
couple 13.2 aF into D (124 aF each when the well was on D). The MIM sits over the switches on
its VB plate. D's extracted wiring is 1.37 fF, of which 0.40 fF to VB and 0.67 fF to the
substrate, most of it from the MIM's TopMetal1 and D's via stack.

The `step` deck at tt and 27 C (`signoff sim signoff/obels.toml step --corner tt --samples 0
--at temp=27 -j 1`) took 67 s of CPU on the schematic (`--schematic`) and 63 s with the layout
keys, so the merged extracted core costs no time. Unmerged, the extracted DAC alone made its own
`dac_range` bench 23 times slower (7 min 16 s against 19 s), and the extracted subtractor made
its bench five times slower. The deck then dropped to 45 s when its pre-run was cut from ten
pulses to one and the pulses between groups from two to one: the trim code is static in that
bench, so the 10 us that a TRIM change needs does not apply. The step read 50.2027 mV both ways
(extracted, tt, 27 C), to the seventh digit. A maximum step of 50 ns instead of 20 ns gave the
same 26,371 time points, since the clock edges set the steps. With M1 at Vov 1.2 V as sixteen 10 um
units (35 devices in the extracted subtractor, up from 18) the same deck took 48 CPU-seconds
against 41 for the landed core, both timed with `/usr/bin/time` on an otherwise idle machine,
and CI took 33.5 minutes; with eight 20 um units (19 devices) it took 42 CPU-seconds.

- **PCell width.** The kit's PCells take `w` as the width of all fingers together, so `w=0.5u
  ng=5` drew 0.3 um fingers, the PCell's least width. Every unit row is now drawn with w equal
  to the finger width times `ng`.
- **Row pitch.** DAC rows at the diffusion spacing (0.71 um pitch) broke Gat.b1, which needs
  0.25 um between separate thick-oxide gate regions. The row pitch is 0.75 um.
- **Lone rows.** Bit 0's single row leaves its inner diffusion strips unwired, and a bare strip
  is under the least Metal1 area (M1.d). Each such strip has a short Metal1 stub.
- **Gate contacts.** Poly contacts at the edge of a DAC gate column fell outside the IREF bar,
  which must keep 0.22 um from the wide VSS rail (Cnt.h, M1.c). The contact rows are inset
  0.25 um in each column.
- **Substrate ties too far in the DAC array.** A row's five gates span 52.5 um between the VSS
  ring's bars, so the middle 13.6 um of 115 rows' channels lay more than 20 um from a substrate
  tie (LU.b read for each part of the N+ diffusion; the kit's deck, which signoff runs, passes a
  diffusion that reaches within 20 um anywhere). Each row is split after its second gate, and a
  kit ptap1, 0.3 um wide and contacted along its whole length, runs up the array between the
  parts (0.3 um from the diffusions, for pSD.d), its Metal1 reaching VSS through both dummy rows' bars.
  The split strip's two parts join on Metal2 over it, as do the two IREF bars, which break there.
  The DAC grows 1.2 um wider (8,187 um2) and its extracted wiring from 1301 to 1354 fF, the
  rows' Metal2 joins on inner nodes of the stacks; `dac_range` read 21.46% at ss, 85 C as before
  (`signoff sim signoff/trim_dac.toml dac_range --corner ss`).
- **pSD notch.** The subtractor rows' pSD left a 0.1 um notch in the 0.9 um gaps beside the
  dummy rows (pSD.b). One pSD now covers the whole array.
- **Packet 0.5% low on the first subtractor layout.** The D wire passed 0.2 um from the PHB
  gate's poly end, so PHB coupled 12 aF more into D than PH did (0.187 against 0.175 fF), and the
  packet read 9.951 fC against 10.000 fC at tt. D now reaches the switches' shared drain from
  the well tap below, centred between the gates; both couplings are 0.173 fF and the packet is
  9.992 fC.
- **Edge skew in the level shifter.** The two cross-coupling risers had different lengths, so
  the two break-before-make times differed by 19 ps. Both risers now start at the lower track
  (3.685 against 3.688 ns at tt, extracted).
- **Metal1 spacing in the level shifter.** A Via1's Metal1 pad sat 0.174 um from the lv strips
  (M1.b). That via uses the input pad as its Metal1 enclosure.
- **Substrate of the subtractor.** The subtractor has no VSS port and no N+ in the substrate,
  so it has no ptap; Magic names the substrate `untied_substrate`, and the channel's other cells
  tie it to VSS. The DAC's VDDA port has no device since the diode moved into the subtractor; it
  is an n-well guard ring with ntaps around the array, which LVS accepts.
- **Subtractor bench edges.** The extracted level shifter's edges come about 0.35 ns later than
  the schematic's (break-before-make 3.69 against 2.94 ns at tt), so the subtractor bench takes
  its gate edges from the extracted shifter: the switch-off edge 0.55 ns after the pulse edge in
  0.3 ns, the switch-on edge 3.35 ns after it in 1.4 ns.
- **Least MIM.** The kit's least MIM width, 1.14 x 1.14 um, is 1.2996 um2, under the 1.30 um2
  of MIM.f. The MIM is drawn and simulated at 1.14 x 1.145 um.
- **MIM off grid.** Centring the MIM on D's line put its edges 2.5 nm off the 5 nm grid; it is
  placed on grid.
- **VB well tap.** The 1 um well tap reached above the switch diffusion, so the well enclosed
  it by 0.37 um (NW.e1); the well now reaches 0.62 um past the tap.
- **Tap Metal1.** A 1 um ntap1 has its Metal1 from 0.08 to 0.92 um, so a bar and the VB port drawn
  to 0.07 um missed it (M1.b, Pin.e); both now overlap the tap's Metal1.
- **IN strip area.** The IN strip of the 0.5 um switch alone is 0.08 um2, under M1.d's 0.09 um2;
  the IN port shape extends it.
- **Unequal gate coupling.** The first redraw took D out between the gates and then toward IN,
  so PHB coupled 22.1 aF into D against 14.0 aF for PH; with the switch pair upright and D
  leaving along the axis both are 13.2 aF.
- **MIM in the finger merge.** `layout/merge_fingers.py` stopped on the MIM's line; it now keeps
  capacitor devices as they are and counts each as one device.

### CTIA, bias and S/H drawn

The six cells' outlines add up to 16,838 um2 (2,936 for the bias, 1,949 for the CTIA, 2,696 for
the subtractor, 8,187 for the DAC, 230 for the level shifter and 840 for the S/H), and the
accumulator's routed standard cells to 2,656 um2 (`pfm_flow`).

- **CTIA.** The left column holds, bottom to top, a VSS tap bar, the nine tail units (rows of
  five and four, gates joined in poly), the input pair as one row of twelve 10 um fingers in the
  order ABBAABBAABBA with separate dummies at both ends (an exact common centroid, three fingers
  draining each way per device; IN gates contacted above the row, VREF gates below), the NMOS
  cascodes side by side and alike, then the PMOS cascodes and the mirror under a VDDA rail. The
  reset switch sits at the end of the IN bar, its inverter below it with RST's contact on the
  far side from IN and VOUT, and Cf (one cap_cmim) above it with VOUT on TopMetal1 and IN on the
  Metal5 plate. Wire estimates `Cw_in` and `Cw_vout` left the schematic.
- **Bias.** The resistor is six rppd strips of 0.5 x 133 um at 1 um pitch, the outer two dummies
  on VSS, the four pieces joined in series at alternate ends. The NMOS row holds the eight K
  units with XMN1 in their middle (dummies at the ends), then XMN3 and the NCAS stack above it;
  the PMOS row holds the mirror units alike and oriented alike, the start-up branch at the end
  as one block of the drawing. XMC1..3 are drawn as two 5 um fingers each (`ng=2`, same w and l)
  so that a well tap sits beside each.
- **S/H.** Left to right: the NMOS follower in its isolated p-well (nBuLay under a VDDA n-well
  ring of ntaps, body tap on SHOUT), the PMOS follower in its own n-well tied to fsrc, the pass
  gate's two devices one above the other and alike, and the bias in two bands facing a channel
  of Metal2 tracks. The hold MIM sits over the channel on its VSS plate with the 6 fF Cen beside
  it. signoff's LVS serves the isolated p-well: the extracted NMOS has its body on SHOUT, and with
  the nBuLay left out Magic joins SHOUT to the substrate and LVS fails (the planted fault
  `sh_pwell_open`).

IN's extracted capacitance to the switching lines (merged netlists, `make extracted`): RST
0.030 fF and RSTB 0.049 fF in the CTIA, PHB 0.008 fF and PH none in the subtractor; VOUT's is
0.024 fF to RST and 0.054 fF to RSTB. RST and RSTB move in opposite directions, so at the reset's
release they net about 63 aC into IN, 0.3 mV at VOUT. SAMPLE and SAMPLEB are in the S/H cell,
and each cell is extracted alone, so couplings between cells (the channel's top wiring is not
drawn) are in no run. IN's total is 18.1 fF in the CTIA, of which 9.85 fF is Cf's bottom plate
to the substrate, 2.3 fF to the pair's IN-side drain and 2.2 fF to its tail, and 1.53 fF to VOUT,
which adds 0.77% to Cf (the packet step reads 49.74 mV against 50.12 mV at tt).

Traps met drawing them:

- **pSD between PMOS units.** The PCell draws pSD 0.18 um past the active area, so units at 5.2
  um pitch (bias) and PCells of 0.3, 1 and 5 um side by side (S/H) left notches (pSD.b). One pSD
  box covers each PMOS row.
- **Thick-oxide box at a tap bar.** TGO ended flush with the bias's VSS tap bar (TGO.a); it
  reaches 0.3 um past both ends.
- **Latch-up distance.** Six 5 um capacitor fingers in one well with one tap left P+ 63 um from
  a tie (LU.a); three two-finger devices with a tap beside each.
- **A broken start-up bar.** Moving the start-up NMOS broke the Metal1 bar from the `dead` riser
  to XMPS5's gate (Cnt.h, M1.c, V1.c1, and LVS split `dead`); the bar runs from XMPS4's drain
  strip past the riser.
- **Resistors in the finger merge.** `layout/merge_fingers.py` stopped on the rppd lines; it keeps
  resistors as they are and drops a dummy resistor, whose ends and body are one net.
- **Metal2 at the pair's riser.** The riser of the pair's x2 line landed 0.01 um from a cascode
  via pad (M2.b); it stands on that via's own x with a Metal2 patch to the pair's pad.
- **nBuLay under a tap ring.** The ntap1 PCell draws its own nBuLay 0.24 um past the tap, which
  put nBuLay 0.76 um from the follower's N+ (NBL.e); one nBuLay box under the ring and the p-well
  replaces them. NBL.c (3.2 um between nBuLays of different nets) and NBL.d (2.2 um to another
  net's n-well) set the PMOS follower's place.
- **Device probes in an extracted bench.** `benches/ctia_startup.sp` read the bias's device
  currents by schematic name, which the extracted netlist renumbers, so every corner stopped. It
  reads supply currents only, and the start-up branch's own current (about 5 nA) is no longer
  printed.
- **Two drawings at once.** The kit's PCell library writes a fixed-name file in the temp folder
  as it loads and removes it after, so the two planted faults that redraw the cells, built side
  by side, collided (`FileNotFoundError: /tmp/via_stack_code_pre.py`). `make gds` gives each
  drawing its own temp folder.

**Well junctions.** The PMOS follower's n-well on fsrc (6.10 x 11.24 um, 68.6 um2) and the NMOS
follower's isolated p-well on SHOUT (the ring's hole, 5.92 x 7.12 um, 42.2 um2, in an nBuLay and
ring of 8.88 x 10.08 um on VDDA) put their junctions on those nets: 19 fF and 38 fF at 1 V by
the kit's `isolbox` (its p-well node on its well node gives the n-well's junction to the
substrate alone; the hole's area and perimeter are given as drawn, since the model's own
formula assumes a 1.05 um ring where this one is 1.48 um). The drawing records each well as it
draws it (`nwell_junction`, `pwell_junction` in `layout/draw_core.py`), `make gds` writes them to
`build/gds/CELL.wells`, and `make extracted` writes `build/extracted/CELL.wells.spice`, the
merged netlist with them added. signoff refuses that netlist ("not an extraction of this cell:
isolbox: 2 in the layout, 0 in the schematic"), and Magic extracts no well junction, so no
signed-off run carries them; the item stays on the pending list with a `tool:` reason. `make
well-junctions` stands in: it runs `sh_gain` and `sample_hold` at tt, ss and ff with and without
them. With them `sh_gain_match` reads 0.042, 0.042 and 0.057% (0.038, 0.042 and 0.054% without)
and `sh_range` at most 0.24% (0.26% without), both met.

**The planted faults on the drawn cells.** `bias_no_startup` removes the start-up branch from the
bias's schematic and from its drawing (one block of `layout/ctia_bias_cell.py`); `sh_well_vdda`
ties the PMOS follower's well to VDDA in the schematic and straps its well tap to the VDDA rail
in the drawing. Both are built with `make extracted`, so LVS matches and the extracted netlist
carries the slip. `signoff run signoff/obels.toml --only faults` (a run of its own, with the
first S/H drawing) read the bias ratio at 2.3e-7 at ss and `sh_gain_match` at 0.354% at ss
(0.217 to 0.354% over the corners), both caught; a run by hand on a copy with the final S/H
drawing read `sh_gain_match` at 0.314, 0.376 and 0.276% at tt, ss and ff, with the S/H gain at
0.744 at tt against 0.990 (the model's S/H gain moves with it). The layout fault `sh_pwell_open`
leaves the nBuLay out; LVS fails with SHOUT shorted to the substrate (`signoff run
signoff/sample_hold.toml`).

**The residue moved with the extraction.** The 20 nA residue error at tt read -0.33 mV with the
CTIA, its bias and the S/H as schematics (their wire estimates removed), and +2.33 mV with all
six cells extracted and the first S/H drawing. `signoff sim` of `channel` at tt with one cell at a
time back on its schematic split it: the bias moves nothing, the first S/H drawing +1.36 mV
(its sh_error read 2.00 mV, over the check's 2 mV, which the S/H redraw above removed), and the
CTIA +1.30 mV. In the CTIA's netlist, taking out IN's capacitances but to VOUT moved it by
+0.31 mV (RST and RSTB's couplings, as estimated above), taking out IN to VOUT, VOUT's other
capacitances, VOUT to NCAS, or every junction area and perimeter moved it by at most 0.05 mV.
So the CTIA's share is in its internal nodes or its devices as drawn and is not yet isolated.
With the redrawn S/H, CI's `signoff run signoff/obels.toml` (commit e63f09b) reads the 20 nA error
at +2.09, +1.42 and +2.81 mV at tt, ss and ff, inside +-5 mV, and the 50 nA error (`residue_max_rate`)
at -0.66, -1.22 and +0.01 mV, where it read -3.35, -3.42 and -2.42 mV: the same shift, against the
sign of the background's term. The other channel rows moved little against the run of commit
da4bb94: the packet mismatch 0.27 to 0.30% (0.33 to 0.37%), the trimmed steps 49.66 to 50.35 mV
(ss now trims to code 24), the rate change at most 0.0065%, the model's match -0.81 to +0.68 mV,
the noise estimate 1,058, 974 and 1,156 uV, and the power 48.6 uW. The trimmed steps and the
packet step read about 0.8% lower at tt (49.74 against 50.12 mV before the trim), which is IN to
VOUT's 1.53 fF added to Cf.

**Deck time and devices.** With the CTIA, its bias and the S/H extracted, the channel's cells hold
128 devices and 549 wiring capacitors, against 148 devices and 340 capacitors with the three
as schematics. `signoff sim signoff/obels.toml step --corner tt --samples 0 --at temp=27 -j 1`
took 62.9 CPU-seconds against 42.7, and `signoff sim signoff/obels.toml channel --corner tt -j
1` 168.7 against 141.4 (`/usr/bin/time`, with other runs on the machine). CI's `.ci/run` on a
clean clone of commit e63f09b passed in 33.3 minutes of wall time and 12,880 CPU-seconds on 8
cores (24.0 minutes and 9,811 CPU-seconds before), with SIGNOFF PASS on all seven configurations
and all five planted faults caught.

## Packet mismatch by source

The packet mismatch was split by runs with mismatch on one part only: every other device
instance got `mm_ok=0`, which switches off the kit's own mismatch draw, and the 30-sample step
run (`signoff sim` of the `step` bench, tt, 27 C, the row's fixed seeds) ran on copies of the
schematics. These runs came before the switches were resized below.

| part with mismatch | sigma/mean | what sets it |
|---|---|---|
| all (the reference run) | 0.713% | |
| M1 and its PMOS diode | 0.193% | 120 um2 of M1 at gm/I of 3.2/V |
| the DAC's NMOS units | 0.208% | 5 x 350 um2 levels of the diode at gm/I near 9/V |
| the switches M2 and M3 and the DAC's bit switches | 0.429% | the channel charge of M2 and M3 |
| the level shifter | 0.058% | the width of the pulse |
| the rest (CTIA, bias, S/H, Cf) | 0.140% | |
| none | 0.005% | the run's numerical floor |

The parts add to 0.54% in root-sum-square against 0.71% in the full run. Each part run draws
afresh, and in the full run M3's length draws happened to spread 3.85 nm against the kit's 3 nm;
with the full run's own draws and the in-channel sensitivities, the switches give 0.60% and the
CTIA offset 0.10% there. The rise from the 0.58% of the first channel is mostly the draw; the
DAC's resize adds about 0.01% in quadrature.

The switches dominate through the kit's fixed 3 nm spread of width and length, not through
their threshold: a fit of the switch run on the drawn W, L, Vt and beta of M2 and M3 explains
its variance (R2 = 1.000), with dL giving 0.305%, dW 0.142% and Vt 0.097% per switch by
estimate. M2 and M3 move the step equally and oppositely per nm of L (51 uV) and of W (24 uV):
their wells are tied to D, each gate edge couples through the gate-to-well capacitance into D,
which empties into IN, and the packet relies on the two couplings cancelling. The coupled
error scales with the other dimension times 3 nm, so smaller switches cut it. The budget's 0.10%
for switch charge is the share that missed. The rest is Cf (0.087% by estimate) and the CTIA's
offset (1.74 mV sigma at -0.058% per mV, since D swings between VB and IN).

Two attempts on the stretch row of 0.5%, each run at tt and 27 C with 30 samples on an
experimental copy of the schematics (`signoff sim` of `step`):

1. M1 and its diode at half the width and twice the length (0.75 x 160 um, the same area), which
   halves gm/I: 0.702%. M1's share was too small for this to matter. Not kept.
2. M2 and M3 at 0.5 x 0.4 um instead of 1 x 0.5 um: 0.493%. The packet change between 1 and
   5 MHz of the subtractor alone stays at 0.05% or less at every corner, and the DAC's range is
   untouched. Kept, and drawn.

With the smaller switches drawn, `signoff run signoff/obels.toml` reads 0.37%, 0.36% and 0.35%
at -20, 27 and 85 C on the extracted core (30 samples, tt), which meets the stretch row; the
binding row of 1% gains margin with it.

## Residue at the maximum packet rate

The bench `channel_max_rate` runs the residue measurement of `channel` at 50 nA with code 32768
(5 MHz of packets, 200 packets in 40 us). Its slope window is 3.2 us, so that VOUT moves about
0.8 V as in the 20 nA run, and 16 packets at 5 MHz walk it back. Both benches share
`benches/residue_run.sp`, which also prints IN's level against VREF before and at the end of ten
packets (in the dark walk-back and in the residue run) and at the two residue reads.

The cause was shown by runs of a copy of that bench with a 0 V source in series with the
subtractor's IN port, whose current was integrated over the 16 dark packets and over the 200
packets under 50 nA (`signoff sim` of the copy, code 32768, 50 nA, on the landed channel with its
three cells extracted):

| corner | dark step | packet, dark / under 50 nA | charge shift a packet | IN before packets, dark / 50 nA | IN at a packet's end, dark / 50 nA | residue error |
|---|---|---|---|---|---|---|
| tt | 50.241 mV | 10.0499 / 10.0516 fC | +1.7 aC | +0.08 / -0.30 mV | +1.41 / +0.80 mV | -2.82 mV |
| ss | 45.668 mV | 10.0338 / 10.0357 fC | +1.9 aC | +0.04 / -0.44 mV | +1.49 / +0.81 mV | -2.75 mV |
| ff | 55.815 mV | 10.0644 / 10.0659 fC | +1.5 aC | +0.12 / -0.14 mV | +1.34 / +0.80 mV | -2.02 mV |

Under the background the OTA's output current moves IN down by about 0.6 mV, and every packet
takes C_D times that shift from D's capacitance: the charge shift over IN's shift at a packet's
end gives C_D = 2.8 fF at all three corners. Magic's extraction carries no junction of the
switches' n-well, which was tied to D. With that junction added as the kit's `ddnwpsub` diode at
the drawn well's size (3.26 x 4.0 um, 9.8 fF at 1 V in plain ngspice), the same runs gave a
charge shift of 7.4, 8.4 and 6.8 aC a packet (C_D = 12.1 fF) and residue errors of -8.69, -8.54
and -7.87 mV at tt, ss and ff: the landed channel, with every junction on D counted, missed the
+-5 mV of `residue_max_rate`. The budget quantity C_D x (VB - V_IN between packets) was 3.6,
5.5 and 1.8 aC against 2 aC. The rest of the error, about -1 mV at tt, is IN's offset at the
final read (-0.53 mV against -0.42 mV at the reset read) times the noise gain of about 6.5, the
lag of a read taken while the photocurrent still ramps VOUT.

The well was moved, not counted: the switches now sit in an n-well tied to VB, a driven net, so
its junction and the gates' coupling to the well land there. VB, IN and D are within mV of one
another, so the switches keep their on-resistance. More input gm would have cut IN's shift, but
at this C_D it needed about 2.7 times the CTIA's current, and an OTA whose input carries only a
compensation current gives, at the same gm, the same product of IN's shift and output noise as
the telescopic cascode.

- **D's junction into the VB well opened.** With the well on VB, D still rose by 0.6 V while
  both switches were off (M1's current and the switch-off edge, for about 3 ns), which opens
  D's junction into the well. At ff, 85 C the packet read 9.887 fC against 10.011 fC at tt
  (`subtractor` bench, schematic), 1.2% lost into VB at the start of each packet. A 1 fF
  capacitor from D to VB held the step to 0.4 V and the packet at ff to within 0.15% of tt; the
  kit's least MIM (1.14 x 1.145 um, about 2 fF) holds it to 0.15 V on the drawn subtractor.
- **C_D with the MIM.** The `subtractor` bench with IN held 10 mV below and above 1.0 V gives
  dQ/dV_IN of 3.4, 3.4 and 3.0 fF at tt, ss and ff on the schematic, against 2.1 fF for the
  landed schematic without its well junction.

The same runs on the kept design (the subtractor redrawn with M1 as eight 20 um units, the
CTIA with its ninth tail unit, three cells extracted):

| corner | dark step | packet, dark / under 50 nA | charge shift a packet | IN before packets, dark / 50 nA | IN at a packet's end, dark / 50 nA | residue error |
|---|---|---|---|---|---|---|
| tt | 50.118 mV | 10.0236 / 10.0257 fC | +2.1 aC | +0.04 / -0.31 mV | +1.26 / +0.71 mV | -3.35 mV |
| ss | 45.532 mV | 10.0006 / 10.0034 fC | +2.8 aC | +0.01 / -0.43 mV | +1.34 / +0.72 mV | -3.42 mV |
| ff | 55.677 mV | 10.0375 / 10.0393 fC | +1.8 aC | +0.06 / -0.18 mV | +1.17 / +0.69 mV | -2.42 mV |

The `subtractor` bench with IN held 10 mV below and above 1.0 V gives C_D = 4.0, 4.2 and
3.9 fF at tt, ss and ff on the extracted subtractor (the MIM's 2 fF, the switches' D side, M1's
drain and 1.4 fF of wiring), and the runs above give 3.8, 4.5 and 3.7 fF as the charge shift
over IN's shift at a packet's end. No well junction is on D. C_D x (VB - V_IN between packets)
is then 1.2, 1.8 and 0.7 aC at tt, ss and ff, inside the budget of 2 aC; with the eight tail
units of the landed CTIA it was 1.98 to 2.1 aC at ss, which the ninth unit (3.2 uW) brought
inside. The row `residue_max_rate` reads -3.35, -3.42 and -2.42 mV in CI's `signoff run
signoff/obels.toml` (commit da4bb94). Against the landed channel the other rows moved little:
the residue at 20 nA reads -0.31, -0.55 and +0.67 mV (was -0.24, -0.46 and +0.70), the packet
mismatch 0.33 to 0.37% (0.35 to 0.37%; 0.23 to 0.26% while M1 was sixteen 10 um units), the
CTIA's swing at ss 1.55 V (1.71 V, the mirror's larger Vdsat), its gain 77.2 to 81.4 dB and
phase margin 83.2 to 83.6 deg (with 0.3 pF on VOUT, which the bench then had), the model's match +0.12 to +1.14 mV, and the analog power
48.5 uW (45.4 uW, the ninth tail unit).

## Reset release

`benches/release.sp` opens RST on the whole channel (six cells extracted, code 0, no S/H
window near the opening) twice: under 20 nA, where VOUT 0.4 us after the opening is read
against the ramp drawn back to the opening (its slope from 0.4 to 2.4 us), and in the dark,
where VOUT 0.4 us after the opening against VOUT in reset is the switch's charge alone
(0.1 fC is 0.5 mV on 200 fF). The difference of the two is the ramp's lag. Every release
figure below is from `signoff sim` of that bench (or of its first copy, which read the same) at
the corner named, on `signoff/obels.toml` or a copy of it with the CTIA's netlist as stated
("schematic": the CTIA alone back on its schematic, the other five cells extracted; the runs
of single devices used scratch copies of the netlists). The bench takes 21, 28 and 17
CPU-seconds at tt, ss and ff in one thread (`/usr/bin/time`), and carries the row
`reset_release`.

**The finding reproduced.** A copy of `channel` with one more read gives VOUT +2.36 mV above
the ramp of part (a) 0.4 us after the residue run's opening (tt, extracted), as found at review.

**Cause, by runs** (dark opening, mV at VOUT; the old switch: NMOS 0.3/0.45 um, PMOS 1.25/0.4 um):

| run | tt | ss | ff |
|---|---|---|---|
| old CTIA extracted, under 20 nA / dark | +0.88 / +1.28 | +0.36 / +0.71 | +1.58 / +2.03 |
| old CTIA schematic, under 20 nA / dark | -0.41 / -0.02 | -0.65 / -0.30 | -0.09 / +0.36 |
| schematic, NMOS alone (PMOS removed) | +3.56 | | |
| schematic, PMOS alone (NMOS gate on VSS) | -5.03 | | |
| schematic, PMOS 0.3 um wide at L = 0.4, 1, 2 and 3 um | +2.64, all four | | |
| schematic, RSTB an exact complement of RST (no inverter delay) | -0.08 | | |
| schematic, 20 fF more on RSTB (0.46 ns later) | -0.02 | | |
| extracted, the reset's four devices back at `pre_layout=1` | -0.32 | | |
| extracted, IN's couplings to RST and RSTB removed | +1.58 | | |
| extracted, both | -0.02 | | |

- **NMOS against PMOS.** The PMOS holds no channel charge: at 1.0 V of source and 3.3 V of well
  its gate at 0 V gives it 1 V of drive against 2.3 V of body bias, and a DC check in plain
  ngspice gives 0.4 nS at tt (8.5 nS at ff) against 144 uS for the NMOS. Its length changes
  nothing; it cancelled the NMOS's channel charge by its overlap and fringe capacitance alone.
  On the schematic that balance held at tt (-0.02 mV) but not over corners (-0.30 to +0.36 mV):
  the NMOS's charge follows VDDA - VREF - Vt, the PMOS's overlap follows VDDA.
- **RSTB's edge.** The inverter's delay (0.1 ns) and slope move the release by at most 0.06 mV.
- **The drawn devices and wires.** The drawing adds +1.30 mV at tt: +1.60 mV from the kit's
  model of extracted devices (`pre_layout=0` shortens the overlap by 10 nm and drops the gate
  fringe, expecting the extraction to add them; Magic adds neither), which takes more from the
  four-times-wider PMOS than from the NMOS, and -0.30 mV from RSTB coupling 49 aF into IN
  against RST's 30 aF. The schematic kept its balance at tt: the +1.10 mV read at review with
  the CTIA on its schematic is about the S/H window below (+1.5 mV) less the ramp lag (0.4 mV).
- **The channel's schedule.** The residue run's last S/H window before the opening ends 0.3 us
  before it (tvres to trel). The follower's turn-off pulls NBIAS down 3.3 mV, the CTIA's offset
  follows (IN is 0.57 mV low at the opening), and IN's recovery after the opening lands on Cf:
  the release bench with that window added reads +2.55 mV against +0.88 mV (tt, old CTIA
  extracted). `channel` and `channel_max_rate` with the window ending 1.3 us before the opening
  (tvres = treset + 0.9 us, copies of the two decks, new CTIA) read the residue error 1.35 to
  1.58 mV lower (table below). The benches are unchanged here.
- **Ramp lag.** Under 20 nA VOUT lags the ramp by 0.35 to 0.46 mV with every switch tried: the
  CTIA's finite gain-bandwidth on a ramp, proportional to the photocurrent, not a charge.

**Fix.** The PMOS became an NMOS charge dummy: the switch XMRN 0.6/0.45 um (IN on one strip),
the dummy XMRD 0.3/0.55 um with source and drain on IN and its gate on RSTB; the inverter is
unchanged. Both are NMOS with the same gate swing, so the charge the dummy takes back tracks the
switch's over process, supply and temperature, and their overlaps (0.6 um of edge on IN each)
cancel whatever the model takes off them. Attempts on the way:

1. Dummy 0.3/0.45 um, half the switch: +0.40, +0.69 and +1.05 mV at ss, tt and ff (schematic;
   `pre_layout=0` moves it by 0.06 mV at most). The switch puts about 0.6 of its channel charge
   into IN, whose side holds the 1 pF detector, as the dummy's length that cancels it shows.
   Lengthening the dummy moves the release by -0.37 mV per 0.05 um; at 0.55 um it is -0.07,
   -0.04 and +0.04 mV at ss, tt and ff.
2. The switch as two 0.3 um fingers with IN on the middle strip, so that IN's strip sees RST on
   both sides as the dummy's strips see RSTB: at 0.49/0.45 um it read -0.01, -0.21 and +0.31 mV
   on the schematic at tt, ss and ff, and +0.62, +0.32 and +1.05 mV extracted with IN's
   couplings to RST and RSTB drawn equal, since the kit scales the gate fringe by 1/ng and a
   two-finger switch and a one-finger dummy lose different amounts at `pre_layout=0`. Not kept.
3. The first drawing of attempt 1 read -0.55 mV (dark, tt, extracted): the dummy's two IN strips
   flank RSTB's gate and coupled 73 aF into IN against RST's 43 aF. A RST poly fin under the IN
   bar and the switch's IN strip run 0.3 um down beside RST's poly bring them to 74 and 73 aF.
   The outline and the ports are unchanged.
4. Shrinking the inverter's n-well to XMIP left the VDDA tap 0.3 um inside it (NW.e1, 0.62 um in
   thick oxide): the well now reaches 16.65 um, 0.65 um from the dummy.

| release after the fix | tt | ss | ff |
|---|---|---|---|
| extracted, under 20 nA (mV) | -0.45 | -0.41 | -0.47 |
| extracted, dark (mV) | -0.05 | -0.06 | -0.01 |
| extracted, release charge (fC) | -0.010 | -0.012 | -0.002 |
| schematic, under 20 nA (mV) | -0.43 | -0.42 | -0.42 |
| schematic, dark (mV) | -0.04 | -0.07 | +0.04 |

Under 20 nA the figure is the lag; the charge is within 0.015 fC at every corner. The row adds
about 66 CPU-seconds to CI. `signoff run signoff/ctia.toml` passes (DRC, LVS, DC gain 77.2 to
81.4 dB).

**Residue.** `signoff sim signoff/obels.toml channel channel_max_rate --corner tt,ss,ff`, six
cells extracted:

| residue error (mV) | tt | ss | ff |
|---|---|---|---|
| `residue` (20 nA), before (CI, e63f09b) / after | +2.09 / +0.76 | +1.42 / +0.63 | +2.81 / +0.49 |
| `residue_max_rate` (50 nA), before (CI, e63f09b) / after | -0.66 / -1.99 | -1.22 / -2.01 | +0.01 / -2.35 |
| 20 nA, S/H window ending 1.3 us before the opening | -0.80 | -0.75 | -0.85 |
| 50 nA, S/H window ending 1.3 us before the opening | -3.57 | -3.42 | -3.71 |

**Residue sweep** (`make residue-sweep`, run as `make -o rtl -o extracted residue-sweep
RESIDUE_JOBS=2`, six cells extracted, codes matched to the background, 2,833 CPU-seconds for
the twelve runs: 765, 1,297 and 777 at tt, ss and ff):

| residue error (mV) | 5 nA | 20 nA | 35 nA | 50 nA |
|---|---|---|---|---|
| tt | +1.46 | +0.66 | -0.36 | -1.99 |
| ss | +1.27 | +0.55 | -0.45 | -2.01 |
| ff | +1.29 | +0.39 | -0.66 | -2.35 |

Every point is within the 3.75 mV design target. The error still runs from about +1.4 mV at 5 nA
to -2.0 to -2.35 mV at 50 nA: the background term, about -3.3 to -3.6 mV from 5 to 50 nA, now
sits on the S/H window's +1.35 to +1.6 mV instead of the release. With that window moved (the
last two rows of the residue table), the 50 nA error reads -3.42 to -3.71 mV, still inside
3.75 mV but with 0.04 mV to spare at ff, so the levers of the background term (the
architecture's "Beyond the specification", step 4) were not tried.

## Output noise

The estimate adds in root-sum-square the CTIA's `.noise` at VOUT from 12.5 kHz to 1 GHz, the
reset kT/C on Cf, the S/H's kT/C on its hold capacitor and the packets' charge noise. The
packets' term comes from `.noise` of M1's drain current: in `benches/noise.sp` M3 is on, so M1
sends its whole current into VB's source, which a 1 Ohm current-controlled source turns into the
analysis's output. That spectrum holds M1's thermal, 1/f and induced gate noise and the noise of
the diode and DAC that M1 mirrors. `obels/noise.py` weights it by the residue run's pulse train,
sigma_Q^2 = integral of S_I(f) |sum_k W_k(f)|^2 df over 12.5 kHz to 1 GHz, with W_k the window
of the k-th of the 76 packets of 100 ns, so that low-frequency noise adds coherently from packet
to packet. The finite-difference gm of the earlier bench, whose reading at ss was suspect, is
gone, and the ss operating point now starts from `.nodeset` levels.

A seeded transient check (`make noise-check`, 100 seeds, tt, schematic, about 4,000 CPU-seconds)
ran the subtractor through the residue run's 76 packets with a white current beside M1 of the
spectrum's level from 1 to 3 MHz (`trrandom`, sized from `.noise`). The packets' charge came to
820 uV rms over Cf (+-7.1% from the seed count), against 803 uV from the weighting of the same
white level from 0 Hz, a ratio of 1.02, and 742 uV over the estimate's band from 12.5 kHz. ngspice
keeps the first `.option seed` it reads, and signoff's header already sets one, so the check
writes its seed right after the title line.

On the landed channel (three cells extracted) the rebuilt estimate read 1,238, 1,146 and
1,345 uV at tt, ss and ff, against 849, 770 and 946 uV from the old hand formula. The packets'
term was 1,072 uV at tt, not 581 uV: M1's current-noise spectrum lies 2.2 times above
4kT(2/3)gm at 100 kHz and rises above 1 MHz (4.3 times at 3 MHz, 12 times at 30 MHz), from the
drain end of M1's 80 um channel (its last units and their induced gate noise, ranked by the
per-device noise at 3 MHz). A packet lasts 100 ns, short against the time the channel's charge
takes to spread over 80 um, so it sees the noise of the channel's drain end. Three attempts
were made on the rebuilt estimate, each with `noise`, `channel` and `channel_max_rate` at tt,
ss and ff (`signoff sim` on experimental copies, the subtractor as a schematic):

1. M1 at Vov near 1.2 V: sixteen units of 0.75 x 10 um in series, the diode as sixteen levels of
   ten units, the switches in a VB well with D's MIM. gm falls from 322 to 158 nS and the
   packets' term from 1,072 to 868 uV at tt. Other splits of the same 120 um2 gate gave 899 uV
   (eight units of 20 um), 922 uV (four of 40 um), 916 uV (two of 80 um) and 973 uV (one of
   160 um). Total 1,066, 977 and 1,171 uV at tt, ss and ff. Kept, and drawn; the drawing was
   then changed to eight units of 20 um (899 uV), since sixteen units made every channel deck
   18% slower and CI 33.5 minutes long.
2. The CTIA's PMOS mirror at 2 x 2 um instead of 10 x 1 um, its gm 0.15 of the input pair's,
   with the PCAS diode lengthened to 30 um so that the mirror keeps 0.15 V over its Vdsat: the
   CTIA's term falls from 585 to 517 uV at tt at the same current, with 79.3 dB and 83.7 deg at
   tt and 1.57 V of swing at ss. Total 1,030, 948 and 1,124 uV at tt, ss and ff (extracted
   subtractor). Kept.
3. The CTIA at twice the current (16 tail units, input pair 120 x 1 um, cascodes 80 x 2 um,
   mirror 4 x 2 um, PMOS cascodes 20 x 1 um) with a 200 fF MIM at VOUT: the CTIA's term falls to
   377, 319 and 449 uV, the total to 968, 898 and 1,046 uV, at 70.8 uW. The load capacitor adds
   its current to the OTA's output on every ramp: the residue at 50 nA reads -6.09, -5.87 and
   -5.46 mV at tt, ss and ff, past +-5 mV. Not kept.

The row is out of reach with this packet. M1's gate area (120 um2, its share of the mismatch
budget) and its Vov (within the headroom at 3.0 V) set an L of about 160 um at 100 nA, and the
packets' term alone then reads 820 to 920 uV over the corners, above the 700 uV of the row
before any other term. The design points below are the trade that was run. Attempt 2 meets every
row at the least power, but its C_D x (VB - V_IN between packets) at ss sits at the 2 aC of the
budget (1.98 to 2.1 aC, as C_D is read), so the kept design adds a ninth tail unit for 3.2 uW,
the least current that brings it inside with margin. The figures are from `signoff sim` at tt
(power and the 20 nA residue) and at tt, ss and ff (noise and the 50 nA residue); attempt 1 and
attempt 3 ran the subtractor's schematic, the others its extracted netlist, and the kept
point's figures are from `signoff run signoff/obels.toml` in CI.

| design point | analog power at tt | noise tt / ff | residue at 20 nA, tt | residue at 50 nA, tt / ss / ff |
|---|---|---|---|---|
| landed channel | 45.4 uW | 1,238 / 1,345 uV | -0.24 mV | -2.82 / -2.75 / -2.02 mV (-8.69 / -8.54 / -7.87 mV with the switches' well junction on D) |
| attempt 1: M1 at Vov 1.2 V, switches in the VB well | 45.2 uW | 1,066 / 1,171 uV | -0.28 mV | -3.13 / -3.22 / -2.20 mV |
| attempt 2: and the CTIA's mirror at 2 x 2 um | 45.3 uW | 1,030 / 1,124 uV | -0.33 mV | -3.64 / -3.72 / -2.70 mV |
| kept: attempt 2 with a ninth CTIA tail unit, M1 as eight 20 um units | 48.5 uW | 1,058 / 1,155 uV | -0.31 mV | -3.35 / -3.42 / -2.42 mV |
| attempt 3: the CTIA at twice the current with 200 fF at VOUT | 70.8 uW | 968 / 1,046 uV | -1.25 mV | -6.09 / -5.87 / -5.46 mV |

## Crossings

Each block's shortest bench ran once, outside CI, on the schematic at the crossings that the
specification's ranges allow, before the subtractor's switches were resized. Each case ran as
`signoff sim CONFIG BENCH --corner CASE -j 1` on a scratch configuration holding the cases as
corners and the benches of `signoff/obels.toml`, `signoff/subtractor.toml` and
`signoff/trim_dac.toml`. Every bench ran at both supply ends; the table gives the end that hurts
each block (VDDA 3.0 V for the CTIA's loop and swing, the S/H and the DAC, whose headroom it
sets; 3.6 V for the bias start-up and the subtractor, whose coupling it sets), and the other end
was never worse by more than 1.3 dB of gain.

| case (process, VDDA / VDDL, temperature, passives) | bench | figure | limit | met |
|---|---|---|---|---|
| ff, 3.0 / 1.08 V, 85 C, bcs | ctia_startup, ctia_loop, ctia_swing | ratio 1.000; 77.3 dB, 84.8 deg; room below 0.316 V | 0.9 to 1.1; 60 dB, 60 deg; 0.25 V | yes |
| | level_shifter | width change -0.08 ps; break-before-make 3.72 ns | +-0.5 ns; > 0 | yes |
| | sample_hold, sh_gain, subtractor, dac_range | 0.145%; 0.013%; 0.0019%; 21.96% | 1%; 0.3%; 0.5%; 20% | yes |
| sf, 3.6 / 1.08 V, -20 C | level_shifter | width change -0.01 ps; width 99.90 ns; break-before-make 2.48 ns | +-0.5 ns; > 0 | yes |
| sf, -20 C (3.6 V: start-up, subtractor; 3.0 V: the rest) | ctia_startup, ctia_loop, ctia_swing | 1.000; 81.1 dB, 84.4 deg; swing 1.693 V, room 0.502 V | | yes |
| | sample_hold, sh_gain, subtractor, dac_range | 0.182%; 0.024%; 0.0435%; 21.99% | | yes |
| sf, 85 C (ends as above) | ctia_startup, ctia_loop, ctia_swing | 1.000; 82.3 dB, 84.6 deg; 1.584 V, 0.341 V | | yes |
| | level_shifter (3.6 / 1.08 V) | -0.1 ps; break-before-make 3.58 ns | | yes |
| | sample_hold, sh_gain, subtractor, dac_range | 0.095%; 0.027%; 0.0033%; 21.89% | | yes |
| fs, -20 C (ends as above) | ctia_startup, ctia_loop, ctia_swing | 1.000; 71.2 dB, 84.9 deg; 1.693 V, 0.487 V | | yes |
| | level_shifter, sample_hold, sh_gain, subtractor, dac_range | 0.07 ps, 2.66 ns; 0.248%; 0.011%; 0.032%; 22.01% | | yes |
| fs, 3.0 / 1.32 V, 85 C | level_shifter | width change -0.02 ps; width 100.02 ns; break-before-make 3.86 ns | | yes |
| fs, 85 C (other blocks, ends as above) | ctia_startup, ctia_loop, ctia_swing | 1.000; 77.2 dB, 84.7 deg; 1.582 V, 0.342 V | | yes |
| | sample_hold, sh_gain, subtractor, dac_range | 0.170%; 0.014%; 0.0039%; 21.90% | | yes |
| ss, 3.0 / 1.08 V, -20 C, bcs | all eight benches | 1.000; 84.3 dB, 84.5 deg; 1.671 V, 0.479 V; 0.2 ps, 3.00 ns; 0.227%; 0.019%; 0.0041%; 21.92% | | yes |
| ff, 3.6 / 1.32 V, 85 C, wcs | all eight benches | 1.000; 69.4 dB, 85.2 deg; 2.181 V, 0.344 V; 0.08 ps, 3.11 ns; 0.072%; 0.043%; 0.014%; 22.18% | | yes |
| fs, 3.0 / 1.32 V, -20 C, wcs (beyond the list) | ctia_loop | 65.6 dB, 85.5 deg, unity gain 3.78 MHz | 60 dB, 60 deg | yes |

No block stopped working and no limit was missed, so no crossing became a row. The thinnest
margins are the room below VREF when hot (0.316 V against 0.25 V, set by temperature) and the
CTIA's DC gain where passives and transistors cross. At ff with wcs passives the input pair's
drain sits 30 mV into triode (Vds - Vdsat of XM1 from the operating point), because NCAS comes
from a strongly inverted stack whose VGS falls with the bias current, while the weakly
inverted pair's source hardly moves. The gain is then 69.4 dB, under the 70 dB design target
but over the 60 dB limit, and 65.6 dB with a unity gain of 3.78 MHz at fs, -20 C, wcs. The
NCAS stack was left as it is.

The CTIA's mirror at 2 x 2 um and the PCAS diode at 30 um were run again at the crossings on
the schematic (`signoff sim` of `ctia_loop`, `ctia_swing` and `ctia_startup` on a scratch
configuration of the crossing cases, both supply ends). The gain was at least 65.6 dB (fs,
-20 C, 3.0 V, wcs) and 69.4 dB at ff, 85 C, 3.6 V, wcs, the phase margin at least 83.5 deg (with 0.3 pF on VOUT, which the bench then had), the
swing at least 1.34 V (ff, 85 C, 3.0 V, bcs), the room below VREF at least 0.316 V and every
start-up ratio 1.000: the same margins as before except the swing, which falls by 0.14 to
0.21 V with the mirror's larger Vdsat.

## Column

The column (`analog/obels_column.sp`) holds sixteen pixels (`analog/pixel.sp`) and one
periphery at the pixel 0 end. The single channel's subtractor stays one drawn cell, so the
column has its packet source split in two cells of its own: `packet_source` (M1's eight
0.75/20 um units, M2, M3 and C_D) in each pixel's `packet_path` with its level shifter, and
`source_reference` (the diode, ten of M1's units a level) in the periphery with `trim_dac`,
`ctia_bias` and `read_sink`. The pixel's S/H is `sample_hold_select`: the single channel's S/H
without its 2 uA load, with a 0.5 uA trickle on the NMOS follower's source and a 10 um pass gate
onto the read line, driven at 3.3 V by a second `level_shifter` from the logic's 1.2 V row select.
The read line's 2 uA sink is shared in the periphery, so only the selected pixel's follower
carries the read current. The lines along the column are `analog/column_lines.sp`: one
resistor a 75 um pitch on VDDA and VSS (4 um of Metal4, 1.93 Ohm) and on VDDM, VREF and the read
line (2 um of Metal3, 3.86 Ohm), from the kit's 0.103 Ohm/sq, and 7.5 fF a pitch of wire on VGS1,
NBIAS and the read line. These are estimates for a drawing that does not exist yet.

VDDM carries only the reference's 1 uA and the sixteen M1s' 0.1 uA. Its drop at the far pixel is
3.86 Ohm x 0.1 uA x 136 = 52 uV, 0.009% of a packet at M1's gm/I of 1.7/V; the pixel-to-pixel
spread at the corners without mismatch (`column_trim`, the column of packet sources) is 0.001 to
0.025%. The reference is placed at the column's end, in the periphery. With a linear threshold
gradient of g mV a pitch, pixel k's M1 sits k + 1 pitches from the reference, so every packet
moves by 0.17% x g x (k + 1). The shared trim removes the column's mean, so the reference's
place moves only the trim code; what is left is the M1s' own spread along the column, sigma =
4.6 g x 0.17% = 0.77% x g, whatever the reference's place. A gradient of 0.1 mV a pitch (1.3 mV
a mm) adds 0.08% in sigma and 0.13% at the two end pixels, beside the 0.14 to 0.22% of mismatch
that `column_spread` reads. Placing the reference in the middle or spreading it along the
column would cut only the mean offset (0.1 mV x 8.5 pitches here), which the trim takes out.

The column's logic is `rtl/pixel_logic.sv`, one slice a pixel (its accumulator, a 16-bit shift
register and code register, and a row token), and `rtl/column_logic.sv`, sixteen slices
chained. Codes are loaded through a word-wide chain: 16 clocks with SHIFT high (the first word
goes to pixel 15) and one with LOAD, which changes every pixel's code on the same edge. RST_N
restarts the accumulators only, as in the single channel; CLR_N clears the codes, the chain and
the token. The row token is shifted in at pixel 0 and stepped. `python3 -m obels.pfm_bench
--column` runs `rtl/tb/column_logic_tb.sv`, which checks every pixel's pulse on every clock
against a model of its own through code loads, resets and clears in mid-run, and
`rtl/tb/column_reset_tb.sv`, which fails on any unknown output after a reset from unknown state.

### Column benches

A corner without mismatch leaves the pixels different only along the lines, so the rows run on
three netlists: the column of packet sources (`benches/source_column_fixture.sp`: sixteen
packet paths with the DAC and reference, each IN held at 1.0 V, pulses from bench sources), a
pixel alone at the column's far end (`benches/column_lone_pixel.sp`, with the periphery, the
lines and the logic), and the whole column (`analog/obels_column.sp`). `obels/column_trim.py`
reads the scale of a pixel, its dark step through its S/H and the read line over the same
pixel's charge in the column of packet sources, at code 16 and 27 C, and then runs the
single channel's search on the column mean of the sixteen charges times that scale. At the
found code it reads the charges and the scale again at -20, 27 and 85 C. Each TRIM change waited
600 clocks (60 us) with no pulses, at least seven of VGS1's time constants with sixteen gates
on it (5.8 to 7.3 us, `column_vgs1_settle`); with the 60:1 reference it waits 300 clocks (30 us,
section Noise common to the column). The whole column is read only by `make trim-column`,
outside CI.

CPU-seconds of each column bench (`signoff run signoff/column.toml -j 5`, one thread a run, on
the machine shared with other simulations):

| bench | runs | CPU-s | what |
|---|---|---|---|
| column_trim | 3 | 953 | search (about 7 reads of the packet sources, 25 to 37 s each) and 4 lone-pixel reads (48 s each) |
| column_read | 3 | 1,047 | the whole column, two samples read out row by row, 21 us |
| column_spread | 3 samples | 398 | one sample's search at 27 C and its spread |
| source_crosstalk | 3 | 466 | sixteen packet paths at reltol 3e-5 (about 195 s with the later 5 ns step) |
| lone_pixel_residue | 3 | 592 | the channel's residue run on a lone column pixel |
| column_vgs1_settle | 3 | 38 | |
| column_logic | 1 | 10 | |
| fault shifter_on_source_rail | 3 | 585 | `source_crosstalk` again |

The first 16-pixel deck timed, the whole column read out three times with 0.5 us rows (37 us),
took 690 CPU-seconds at tt. Its time goes to the row changes: each change of row takes about 200
time points within 10 ns of the edge, each costing the whole column's sixteen CTIAs, while a
free-running clock with nothing else switching costs about 21 points an edge. The dark step of
all sixteen whole pixels through the read line (`benches/column_step.sp`) needs a readout after
each of its ten samples; it runs only in `make trim-column` (see below for its time). The
residue with the fifteen neighbours' packet paths firing at 5 MHz (`make column-crosstalk`,
`benches/one_pixel_residue.sp`) took 1,351 to 1,384 CPU-seconds a corner and runs outside CI.

KLU (`.option klu`) in place of Sparse 1.3 took a read of the column of packet sources from 51
to 15 CPU-seconds for the same charges to 0.01% (tt, plain ngspice on one run folder), and the
channel's `step` deck from 80 to 41 s with 49.712 mV either way, but it is no general cure:
the channel deck took 144 s against 141 s, `sample_hold` 7.3 s against 5.2 s, and
`ctia_startup`, whose 1 ms supply ramp runs many steps on a small matrix, 238 s against 4.6 s
(tt and ss, the clean-clone run folders of a942983 rerun in plain ngspice, seven at a time).
With KLU set for every deck of the channel's configuration in that run, `ctia_startup` took
787 CPU-seconds over its three corners, and `ctia_loop`'s operating point at ss fell back to a
transient one (a signoff note), so its DC gain read 36.8 dB (the clean-clone run of 2d92c9c).
KLU is therefore set only in `benches/step.sp` (which the mismatch rows, the trim, the rate
bench and the model read) and for the column's configuration, whose lone-pixel decks set
Sparse again (see below).

`make trim-column CORNER=ss` on the tree of commit 2d92c9c (2,592 s on one core, the machine shared with a
CI run) kept code 23 at 27 C, read the two reads of code 23 after TRIM moved from code 0 at ss,
-20 C within 0.0005 LSB (an LSB is 0.64 mV), and read the sixteen whole pixels through the read
line at 49.43 to 49.48 mV at 27 C, against 49.69 mV for the column's mean from the packet
sources and the lone pixel (the rows' figures, 49.65 to 49.73 mV over the three temperatures).
The whole column's read took 2,190 CPU-seconds. Its read gain comes from a VREF step with RST
closed, as the trim reads the single channel's, while its step reads are taken with RST open;
`column_read` showed that reads with RST closed differ from reads with RST open by 0.3 to 0.4%
of the gain, which is of the size of the 0.5%, but the difference was not traced further. Both
figures are within 50 mV +-3%.

### Column failures (cause and fix)

- **Reads that drifted through a readout.** With the read line's sink on NBIAS, sixteen S/Hs
  releasing their bias at once pulled NBIAS down 3.4 mV, and it recovered over several us; the
  selected follower's current followed it, so the reads of one readout at VREF drifted by
  3.3 mV from row 0 to row 15 (`column_read` at tt, three readouts). The sink now has a mirror
  of its own from PBIAS, which no S/H loads; a row's last 100 ns then moved 0.004 mV with 1 us
  rows, against 0.19 mV before.
- **Read gain 0.49% off the channel's.** With a 4 uA sink and a 5 um pass gate, and RST closed
  right after the first sample, the read gain was 0.9871 to 0.9904 against the channel S/H's
  0.9920 (tt). A 2 uA sink (the channel follower's current), a 10 um pass gate and a 0.5 uA
  trickle gave 0.9881 to 0.9900, still 0.37% off, with reads that still drifted by 1.7 and
  2.4 mV over the two readouts. Closing RST sent sixteen outputs back to VREF at once during
  the first readout and moved the bias lines. With RST open through both samples and both
  readouts, the gains are 0.9959 to 0.9963 and 0.24 to 0.25% off the channel's at tt, ss and ff,
  against 0.3%. The README says to keep the column's resets off the read line's rows.
- **Crosstalk that was the simulator's.** At reltol 1e-4 the quiet pixel's packet moved 0.044
  to 0.049% with its neighbours firing, and the sign flipped with each rail set to zero; at
  reltol 3e-5 it is 0.002 to 0.022%. `source_crosstalk` runs at 3e-5 with a 5 ns maximum
  step, since the planted fault's run stopped at ff on a step too small with 20 ns.
- **A pulse and a sixth counted.** The far pixel's PULSE, integrated against the bench's
  ground, counted its own ground's rail drop (0.5 mV over 40 us, 76.156 pulse-clocks). The
  benches now count PULSE against its own pixel's VSS.
- **Lost operating points at -20 C.** The lone-pixel decks failed their operating point with
  KLU at tt and ff, -20 C. A start for VGS1 0.1 to 0.4 V lower found it at tt and not at ff, and
  a larger gmin, more iterations and rshunt did not help at ff; with a 1 mOhm resistor in place
  of the reference's 0 V sense, without the rails' resistance, or with Sparse 1.3 it converged.
  Those decks use Sparse (45 to 90 CPU-seconds for the lone pixel's step over the nine corner and
  temperature points, five at a time, against 48 s with KLU at tt, 27 C).
- **Planted faults that the column did not show.** M1's sources on the pixel's VDDA moved the
  quiet pixel by only 0.031% when its neighbours fired (their shifters' current on VDDA), under
  the 0.05% of `column_crosstalk`, and the reference diode drawn as one of M1's units collapsed
  VGS1 to 0.05 V and made it settle faster, not slower. The planted fault is the shifters fed
  from VDDM instead: 0.064 to 0.083% at tt, ss and ff.

### Pixel tile

`layout/pixel_cell.py` draws the column's pixel as one tile, `pixel`, from the drawn cells as
instances: the CTIA (`ctia_cell.draw`), two level shifters (`draw_core.level_shifter`, the packet
path's and the row select's driver), the packet source (`layout/packet_source_cell.py`) and the
S/H with its row select (`layout/sample_hold_select_cell.py`), wired by straight tracks of its
own. `$PYTHON_EXE layout/pixel_cell.py build/gds` writes `packet_source`, `sample_hold_select`
and `pixel` with their `.wells` files; `pixel_cell.lines()` gives the pitch and each shared
line's x, width and metal for the column's assembly.

- **Floorplan.** The shared lines run bottom to top at the left: twelve on Metal3 (READ, VDDM
  and VREF 2 um, the others 1 um, 0.6 um apart, the switching ones furthest from the cells), VSS
  and VDDA 4 um of Metal4 over the cells' left edge. The bottom band holds the row driver
  beside the bus and the S/H mirrored, its select facing the driver, so SEL, SELB and READ are
  short. Above five Metal2 tracks (VDDL, SAMPLE, SAMPLEB, NBIAS, RST) stands the CTIA, and right
  of it the packet source, mirrored so that its switches are at the far end, under the Metal5
  track that takes IN from Cf's bottom plate to the edge. The packet path's shifter sits under
  the source. PULSE, ROW, IN and VOUT leave at the right edge, where the logic stands. The CTIA
  is placed by its outline, its port labels and its MIM: a redrawn reset that keeps them needs
  no change here, as long as the column below RST's label and the CTIA's Metal3 stay free.
- **Pitch.** 69.6 um: the S/H band (18.2 um), the track band (3 um), the CTIA (46.4 um) and
  1 um at each edge; the shifters and the source sit beside the CTIA, within its height. The
  tile is 97.0 x 69.6 um (6,751 um2, x from 0.5 to 97.5 um). Three tiles abutted pass DRC (a
  scratch run of KLayout's deck through `signoff run --only drc`).
- **Packet source.** M1's eight units as eight rows of one 20 um gate, run up and back so that
  each row's end strip meets the next row's, between two dummy rows on VDDM, 26.7 x 16.0 um;
  M2, M3 and C_D as in the subtractor.
- **S/H with row select.** The channel's S/H as drawn, less its load's second finger, whose first
  finger stays as the 0.5 uA trickle at 1 um; the 10 um select pass gate as four 2.5 um fingers
  (`ng=4` in `analog/sample_hold_select.sp`) at the right, on tracks of its own, 55.6 x 18.2 um.
- **IN.** Cf's plate to the switches and the edge on Metal5, about 33 um over the source's quiet
  rows, with a VREF plate on Metal4 under its end past the PH and PHB risers. Extracted (`signoff
  extract signoff/pixel.toml pixel`, merged) with the CTIA as first placed: IN's total 22.65 fF
  against 18.05 fF in the CTIA alone; to the switching nets PH 0.004, PHB 0.012, RST 0.030 and
  RSTB 0.047 fF, and none to SAMPLE, SAMPLEB, SEL, SELB, READ, PULSE or ROW. IN to VOUT is 1.73
  fF (1.53 fF in the CTIA alone). Most of the added 4.6 fF is the Metal5 track to VSS, VREF, VDDM
  and VGS1. With the balanced reset (section Reset release) and the tracks as kept (`make
  extracted`, build/extracted/pixel.merged.spice): IN's total 22.76 fF; PH 3.6, PHB 12.2, RST
  73.7 and RSTB 71.4 aF, none to SAMPLE, SAMPLEB, SEL, SELB, READ, PULSE or ROW; VOUT 1.65 fF.
- **Step row.** `benches/pixel_step.sp`: the extracted tile with the periphery's cells on their
  schematics (IREF 6 uA, code 16, the 60:1 reference, the read line's sink), PULSE through the
  column's kit buffer at the channel step bench's timing (four groups of four packets). `signoff
  sim signoff/pixel.toml pixel_step`: 49.54, 45.06 and 54.92 mV at tt, ss and ff (the read line
  48.99, 44.57, 54.26 mV), 20.6, 18.6 and 20.0 CPU-s (ngspice alone on the run's deck,
  `/usr/bin/time`, two at a time). `signoff run signoff/pixel.toml` passed DRC, LVS, extraction and
  the row.

Failures met drawing it (cause and fix):

- **Via1 on the shifters' outputs.** Vias on PH, PHB, SEL and SELB without a Metal1 pad: the
  shifter's 0.16 um output lines cannot enclose a via (V1.c1). Each via has its pad.
- **VDDA shorted to SAMPLEB.** The stack from the VDDA strap to the S/H's rail left a Metal2 pad
  on the SAMPLEB track under the CTIA (LVS: ports VDDA and SAMPLEB shorted). The five tracks
  moved up 2.2 um, clear of the stack.
- **Pins above Metal2.** `draw_core.port` knows pin layers up to Metal2; the tile labels its
  Metal3 to Metal5 ports and lines on their own pin layers.

## CI time

`signoff run signoff/obels.toml` with the core drawn took 29.3 minutes on 8 cores and 9,985
CPU-seconds (`/usr/bin/time`), while other simulations shared the machine for part of the run.
From the run folders' file times (wall seconds of each run, one thread each):

| bench | runs | seconds |
|---|---|---|
| step_trimmed (nine trim searches) | 9 | 5,607 |
| step (the mismatch rows, 30 samples at three temperatures) | 90 | 4,227 |
| rate | 3 | 1,262 |
| channel | 3 | 504 |
| sample_hold, sh_gain, ctia_swing, ctia_startup, noise, ctia_loop | 24 | 160 |

The three drawn cells' own sign-offs took 17, 31 and 12 s of wall time. After that run, the
trim's reads keep one pulse between groups instead of two, and a read at a static code (the
first and the last of each search) keeps the step bench's one-pulse pre-run, since only a TRIM
change needs the 10 us wait. The trim at tt, 27 C read every code within 0.1 uV of the run
before (`signoff sim signoff/obels.toml step_trimmed --corner tt --at temp=27`: code 16, 50.2188
against 50.2189 mV in the search, 50.2163 against 50.2165 mV in the final read).

`.ci/run` on a fresh clone of commit f53d990, with an empty HOME and a copy of the shared
folder beside it, passed in 1,522 s (25.4 minutes) of wall time and 9,006 CPU-seconds on 8
cores, while other jobs used up to three cores for part of the run. `make typical` and `make
layout` then ran in the same clone and passed (residue error -0.24 mV at tt).

With the maximum-rate residue bench, the rebuilt noise estimate and M1 at Vov 1.2 V as sixteen
10 um units, `.ci/run` on a fresh clone of commit fd21f23 (empty HOME, the shared folder beside
it) passed in 33.5 minutes and 13,376 CPU-seconds on 8 cores, past the 30 minutes that CI aims
at. Two changes brought it back: M1 and its diode as eight 20 um units (19 devices in the
extracted subtractor instead of 35), and the trim's wait after a TRIM change with CODE at 0
instead of pulses. `.ci/run` on a fresh clone of commit da4bb94 then passed in 24.0 minutes and
9,811 CPU-seconds, with SIGNOFF PASS on all four configurations and every planted fault caught.
From the run folders' file times:

| bench | runs | seconds |
|---|---|---|
| step (the mismatch rows) | 90 | 3,875 |
| step_trimmed (nine trim searches) | 9 | 2,594 |
| rate | 3 | 1,066 |
| model | 3 | 831 |
| channel_max_rate | 3 | 767 |
| channel | 3 | 435 |

With all six analog cells extracted, `.ci/run` on a clean clone of commit e63f09b passed in 33.3
minutes of wall time and 12,880 CPU-seconds on 8 cores (design notes, Layout: deck time and
devices), inside the 35 minutes that CI aims at with the channel fully drawn.

With the column, `.ci/run` on a clean clone (empty HOME, the shared folder beside it) took
45.6 minutes on 8 cores for commit 2d92c9c, the configurations one after another and a
one-core `make trim-column` on the machine for most of the run, and failed on `ctia_dc_gain`
(KLU, see Column benches). With the column's run beside the others, the clean clone of
a942983 passed in 42.4 minutes and 15,741 CPU-seconds: the two runs slowed each other's long
trim searches (566 s each against about 290 s) and KLU's `ctia_startup` took 787 s. With KLU in
the step deck alone and the column's run at a lower priority, the clean clone of a6c8a3a passed
in 37.2 minutes and 15,373 CPU-seconds, SIGNOFF PASS on all eight configurations and every
planted fault caught (the column's fault read 0.064, 0.083 and 0.069% at tt, ss and ff against
0.05%). The channel's configuration ran its rows in 1,634 s and its faults in 45 s there; the
column's, niced, ended about 9 minutes after the drawn cells' runs. By its CPU-seconds the same run
would take about 128 minutes on a machine of two cores, past CI's 120-minute limit (107 minutes
before the column).

With the tiles drawn, `.ci/run` on a clean clone of commit 571ef30 (empty HOME, the shared
folder beside it, nothing else on the machine) passed in 35.7 minutes of wall time and 14,240
CPU-seconds (`/usr/bin/time`) on 8 cores: SIGNOFF PASS on the channel, the six drawn cells, the
two tiles and the drawn column, SIGNOFF OPEN on the column (its two read rows pending), every
planted fault caught (the channel's two circuit faults now build with `make
channel-extracted`, since a slip in the S/H's drawing reaches the pixel tile, whose own S/H
schematic it does not change, and `make extracted` would stop on the tile's LVS). The serial
configurations ended after 28 minutes and the niced column after 35.6. The new benches, timed
before their rows were fixed, one thread a run: `pixel_step` 19 to 21 CPU-s a corner,
`periphery_range` about 47 CPU-s a corner (three temperatures), `column_read_cap` 15, the drawn
column's DRC, LVS and extraction 64 CPU-s in all, `release` 17 to 28, `column_noise` about 20.
The column's configuration ran its rows in 1,907 s of wall time; its benches on the tiles took
about 4,400 CPU-s at tt, ss and ff in a scratch run without `column_read` (which takes about 500
CPU-s a corner on the tiles) and with its spread at three corners. The shorter trim wait (30 us
for 60) made up for the tiles' slower decks. By its CPU-seconds the run would take about 119
minutes on two cores, at CI's 120-minute limit.

With the CTIA loop loaded by the S/H as in the channel, `.ci/run` on a clean clone of commit
0903f9a (empty HOME, the shared folder beside it, nothing else of the project's running)
passed in 38.8 minutes of wall time and 15,843 CPU-seconds on 8 cores, with the same verdicts
and every figure the same as on 571ef30 but the loop's phase margin. The loop bench takes 6
CPU-seconds at its three corners (`/usr/bin/time signoff sim signoff/obels.toml ctia_loop
--corner tt,ss,ff -j 1`), so the 1,600 CPU-seconds more than on 571ef30 do not come from the
change; where they went was not traced. By its CPU-seconds the run would take about 132 minutes
on two cores, past CI's 120-minute limit.

With the DAC's substrate tie, `.ci/run` on a clean clone of commit d7ef318 (empty HOME, the
shared folder beside it, nothing else running) passed in 48.5 minutes of wall time and 19,642
CPU-seconds on 8 cores (`/usr/bin/time -v`), with the same verdicts. Its figures match 0903f9a's
to the README's digits but for the DAC's area and wiring (8,187 um2, 1354 fF), the periphery's and
column's areas, the packet mismatch before trim (0.33 / 0.31 / 0.29% at -20 / 27 / 85 C, from
0.32 / 0.30 / 0.28%) and the quiet pixel's crosstalk (0.0042% at tt and 0.0066% at ss, from 0.006%
and 0.010%). The same run of 439dae6, whose tie was the same diffusion drawn by hand, took 42.3
minutes and 17,117 CPU-seconds with the same figures to those digits but 1355 fF and the crosstalk's 0.0048% and
0.0095%: the CPU-seconds of near-equal trees differ by 15% from run to run. The merged DAC
netlist holds the same 40 devices with the same sizes, in another order and under other names,
and 14 of them with other diffusion areas (compared device by device against 0903f9a's build);
the 30 fixed-seed samples' draws follow the netlist, which is the likely cause of the mismatch's
shift, not traced further. By its CPU-seconds the run would take about 140 to 165 minutes on two
cores, past CI's 120-minute limit. `make power-up` on 439dae6's build printed the same waits as on 0903f9a
(27.7 / 25.7 / 29.7 us for the channel, 19.9 / 19.9 / 21.9 us for the lone pixel).

## Accumulator

`python3 -m obels.pfm_bench` runs the two Icarus benches of `rtl/tb/`: 551 pulses checked
against the reference model and 0 failures; with the planted fault (the clamp at 32768 dropped)
it counts 236. `flow/run.sh` takes the accumulator through the stock flow in 65 s on two cores
and reads setup slack 4.379 ns (slow) and 4.625 ns (fast), hold slack 0.325 ns (slow) and
0.106 ns (fast), and no DRC or antenna violation (`signoff sim signoff/obels.toml pfm_bench
pfm_flow`). The worst setup path is clk to PULSE against its 5 ns output budget; the worst hold
path is PULSE at the fast corner, repaired up to the 0.1 ns hold margin. Both corners use the
flow's nominal extraction, with the 5% derate standing for RC corners.

- **Core off the row grid.** A core at y = 17.64 um, on the 0.42 um track pitch, was moved to
  18.90 um by the floorplanner (IFP-0028), which lost a row: rows sit on the 3.78 um row pitch
  from the die's origin. The core now starts at 18.90 um with 18 rows.
- **Parasitic check on dummy loads.** The first measurement stopped on three unannotated
  drivers, the clock tree's dummy loads, whose outputs have no net. Only drivers whose net has a
  load must now carry parasitics.
- **Synthesis clock period.** The flow derives ABC's clock period in two ways that differ by a
  factor of 1000, so `ABC_CLOCK_PERIOD_IN_PS` is set explicitly.

The routed netlist (`6_final.v`) was compiled for Icarus with the kit's cell models and run once
in place of the RTL in the channel deck's `d_cosim`, outside CI (`signoff sim signoff/obels.toml
channel --corner tt` on a copy of the project whose `build/rtl/pfm_accumulator.vvp` was the
netlist's): 76 packets, residue 210.886 mV against 211.128 mV expected, an error of -0.2417 mV,
the same to the digit as with the RTL. The same netlist passed the self-checking bench with no
failure. The cell models' `specify` blocks were stripped from a run-time copy, since Icarus 13
refuses `ifnone` with an edge-sensitive path, and their `delayed_` nets were tied to the pins
they stand for; the netlist ran without delays.

## Model

`obels/model.py` takes its parameters at each corner from copies of `ctia_swing` (pedestal, Cf,
gain droop, swing, room below VREF), `sh_gain` (S/H gain and offset), `noise` and the dark step
bench at 1 MHz and 2.5 MHz, works out the channel's residue from them and the accumulator's
arithmetic, and compares it with one run of `channel`. It takes about 290 CPU-seconds a corner.

- **Slope and packet read at different levels.** The first model missed by +1.16, +0.53 and
  +2.05 mV at tt, ss and ff: the slope was read about 0.17 V above VREF and the packet about
  0.1 V below it, while the residue run sits near VREF, and the CTIA's gain rises 0.06 to 0.09%
  per volt above VREF. Both are now brought to VREF with the measured droop, and the output
  follows dv/du = 1 - droop v. The match is then +0.38, -0.02 and +0.91 mV.
- **Reads lost to `linearize`.** `meas` results taken before `linearize` are lost, because it
  starts a new plot; the model takes the pedestal from the swing deck's printed string.
- **S/H gain range.** A plausibility range of 0.9 to 1.1 for the S/H gain refused the planted
  fault's gain outright; the range is now the trim's 0.5 to 1.5, so a moved gain is printed.

The planted fault `sh_well_vdda` (the follower's n-well on VDDA) moves the model's S/H gain from
0.992 to 0.743 at tt and fails `sh_gain_match` at tt (0.334%) and ss (0.398%), while ff reads
0.286%. The trim sweep (`make trim-sweep`, recorded in `docs/trim_sweep.csv`) holds TRIM static
from t = 0: with the step bench's TRIM moving at 200 ns, the first read came 1.4 us later, short
of the 10 us a TRIM change needs, and code 0 read 38.689 mV against 38.750 mV settled.

With the model, the accumulator's benches and its flow added, `.ci/run` on a fresh clone of
commit 8fde8e1 passed in 1,429 s (23.8 minutes) of wall time and 9,708 CPU-seconds on 8 cores,
and `signoff run` ended SIGNOFF PASS on all four configurations, with the three planted faults
of the channel and the layout fault of the DAC caught. A one-core channel run shared the
machine for its first three minutes.

`.ci/run` on a fresh clone of commit 4913238 (the model's plots install matplotlib where it is
missing), with an empty HOME, passed in 1,397 s (23.3 minutes) of wall time and 9,739
CPU-seconds on 8 cores, with SIGNOFF PASS on all four configurations and all four planted faults
caught. In the same clone `make model` then ran in 13.7 minutes (it installed matplotlib, which
that machine lacked) and printed the same three `residue_match_mv` and the same frame as the
committed datasheet; `make datasheet` rewrote `docs/datasheet.md` with every figure unchanged.

## Periphery and drawn column

The periphery is one tile, 148.4 x 202.7 um (30,104 um2): the reference diode (60 fingers a
level) and the DAC side by side, the read sink over the DAC, the CTIA bias above them, and a
channel of Metal5 tracks on top from which each shared line leaves at the pixel tile's x on the
tile's metal. Cells reach their tracks on TopMetal1 risers, which no cell and no line uses. The
column abuts sixteen tiles at the 69.6 um pitch on it: 148.4 x 1316.3 um. Runs: `signoff run
signoff/periphery.toml` and `signoff run signoff/column_layout.toml`, both SIGNOFF PASS.

- **Well ties too far in the reference diode.** With 120 rows of 20 um gates and a tap row at
  each end only, 86 places in the middle rows sat more than 20 um from an n-well tie (LU.a);
  ties at the sides cannot help, since a row's middle strip is 41 um from either end. An ntap
  row now splits each block into groups of at most 30 rows; the poly columns stop at each tap
  row, and their contact bars reach VGS1 through a Metal2 spine, since the lower block's left
  strip is VDDM.
- **Sink's well tap too close to the well's edge.** An ntap under thick gate oxide needs 0.62 um
  of n-well around it (NW.e1); the well was widened.
- **Trim pads and via arrays.** The trim bits' Metal2 pads (0.058 um2) were under the minimum
  area (M2.d), and the lines' 4 x 4 via arrays at 0.22 um spacing broke Vn.b1 (0.29 um in an
  array over three by three). The pads are now 0.38 x 0.51 um, clear of the bit's fan-out track
  below and the switch's drain above, and every array is at a 0.48 um pitch.
- **Riser pad under its cuts.** The supplies' risers take four cuts a level; their 0.62 um
  Metal5 pad did not reach over the 0.77 um array (M5.c1). The pad now grows with the array.
- **A range bench that read backwards.** The first `periphery_range` run stopped on its own
  check (code 16 outside 0.5 to 1.5): its sense source measured M1's current as negative. The
  source now points along the current; at tt, 27 C codes 0, 16 and 31 give 0.773, 1.0015 and
  1.216 x IREF/60.
- **No operating point for the whole drawn column.** A first row on the drawn column read the
  sixteen sources' current into VREF at rest. Magic's netlist of the column (2,946 fingers)
  failed gmin and source stepping, fell back to a transient start after 90 to 250 CPU-s a
  corner, with and without node sets, and read 0.70 x IREF/60 instead of 1.0. It is dropped;
  the column's configuration instead measures the read line's load on the unpowered column by
  one small-signal point (15 CPU-s a corner): 0.411, 0.413 and 0.410 pF at tt, ss and ff, under
  the 1 pF that the S/H follower was sized for.

Times on one core for the drawn column (`signoff run signoff/column_layout.toml --only CHECK -j
1`): DRC 42 s wall (41 CPU-s), LVS 14 s (14 CPU-s), extraction 12 s (12 CPU-s); the whole run
takes 34 s of wall time and 64 CPU-s on two cores. `periphery_range` takes about 16 CPU-s a run,
47 CPU-s a corner at its three temperatures, most of it the model library's load.

Line resistance by hand, from the drawn widths at the kit's high sheet resistance (Metal3 to
Metal5 0.103 Ohm/sq, 0.088 typical; TopMetal1 0.021; 9 Ohm a via cut, 2.2 Ohm a TopVia1):
- VDDM, 2 um of Metal3, 3.58 Ohm a pitch. The sixteen sources' 0.1 uA each drop 5.7 uV at pixel
  0 and 48.7 uV at pixel 15, a spread near 43 uV: 0.007% of a packet at M1's gm/I near 1.6/V.
  The diode's 6 uA passes its riser (two TopVia1 cuts, four cuts a via level), about 14 Ohm, so
  its source sits about 80 uV under the sources' tap: every M1 runs about 0.013% above the
  60:1 ratio, alike over the column, and the trim takes it up.
- VGS1, 1 um of Metal3, 7.17 Ohm a pitch, 115 Ohm along the column and about 40 Ohm more from
  the diode through the periphery. Sixteen M1 gates (120 um2 each at 4.97 fF/um2, the hv PMOS
  oxide) and 41 fF of wiring a pitch make about 10.2 pF, so the far pixel follows the periphery
  within about 1 ns: the line is one node for the trim's settling and for the crosstalk of D's
  edges.
- The read line, 2 um of Metal3, 3.58 Ohm a pitch, about 60 Ohm from the far pixel to the pin.
  With its 0.41 pF that is about 25 ps against the 0.5 us row; the selected follower's output
  resistance sets the read's settling.
- VDDA and VSS, 4 um of Metal4, 1.79 Ohm a pitch: about 10 uA a pixel drops 2.4 mV on each at
  pixel 15.

The simulated column (`obels_column`) keeps one resistor a pitch on VDDA, VSS, VDDM, VREF and the
read line with these values, and no longer adds a wire estimate on VGS1, NBIAS and the read line:
the drawn tiles' extraction holds the lines. The column of packet sources, which holds no tile,
still adds 28 fF a pitch, the drawn column's NBIAS wiring beyond its cells' own (VGS1 19.5 fF,
the read line 14.2 fF).

## Noise common to the column

VGS1 carries the reference diode's and the DAC's noise to every M1 of the column alike; an array
of columns shows it as stripes. `benches/column_noise.sp` holds the DAC at code 16, the
reference, VGS1 with sixteen packet sources on it (pixels 0 and 15 each send their M1's current
into a VB sense of their own, 1 V per A) and one pixel's CTIA with its 1 pF detector. Three
`.noise` runs (Sparse: KLU has no `.noise` in ngspice 45): VOUT from 100 Hz, M1a's current S_a,
and the difference of M1a's and M1b's, S_(a-b). `obels/column_noise.py` takes S_common = S_a -
S_(a-b)/2 and weights it, and S_a, by the residue run's pulse train as `obels/noise.py` weights
the packets' term, over 100 Hz (a frame's reference window is up to 10 ms away) to 1 GHz; a
pixel's whole noise over that band is the CTIA's `.noise` with the reset's and the S/H's kT/C and
the weighted S_a. Row `column_common_noise` of `signoff/column.toml`: the common part at most 10%
of the pixel's whole, rms. The bench takes about 20 CPU-seconds a corner.

| design | tt | ss | ff | run |
|---|---|---|---|---|
| diode 10:1 at IREF 1 uA, as the column was first built | 18.5% (211 of 1,141 uV) | 19.3% | 17.3% | attempt 1, a scratch copy of the bench holding the earlier reference |
| diode 60:1 at IREF 6 uA | 6.4% (72 of 1,124 uV) | 6.7% | 6.0% | kept |

Both from `signoff sim` of the bench at tt, ss and ff, with the DAC and the CTIA extracted and
the packet sources and reference on their schematics; the kept design on the drawn blocks reads
6.41, 6.72 and 6.02% (`signoff sim signoff/column.toml column_noise --corner tt,ss,ff`). The
first design read 0.18 to 0.19, near the plan's 0.22. Six times the diode's width at six times
its current raise the diode's gm and the DAC's current six times, while the DAC's noise current
grows about sqrt(6) times (its units move from near weak inversion toward strong, so its gm/I
falls): the common density at an M1 falls about six times and the ratio about sqrt(6). The
periphery draws 5 uA more (16.5 uW at 3.3 V, 1.0 uW a pixel). VGS1's time constant after an MSB
change fell from 5.8 to 7.3 us to 2.4 to 3.0 us on the schematic sources and 2.6 to 3.2 us on the
drawn ones (`column_vgs1_settle`): the diode's own gate area grew with it, so the line is only
about 2.4 times faster. The column trim now waits 300 clocks (30 us), seven of the row's 4.28 us.

## The column on its drawn tiles

`signoff/column.toml` now lists the two tiles, `pixel` and `periphery`, for the benches that
hold whole pixels or the periphery, beside the drawn block cells for the benches of the column of
packet sources (sixteen packet paths on the shared DAC and reference) and the reference
channel's S/H; a bench takes only the cells that it instantiates. Every cell is extracted
(`make extracted`); the kit's buffer that stands for a pixel's logic is its SPICE netlist. The
per-pitch wire estimates on VGS1, NBIAS and the read line are gone from the netlists that hold
tiles, whose extraction carries the lines.

Against the schematic column, first run on the tiles at tt (`signoff sim signoff/column.toml
... --corner tt`):

- **NBIAS kicked by its neighbours.** The tile ran NBIAS's Metal2 track under the CTIA between
  SAMPLEB's and RST's: 6.6 and 4.3 fF a tile. Sixteen tiles moved the column's NBIAS by +59 mV
  when SAMPLE fell and -47 mV when it rose, recovering over about 4 us; the reads drifted 3.4 mV
  over a readout, the read gain match read 0.53% and the row settle 0.204 mV. NBIAS's track now
  lies at the band's edge with VDDL between it and the switching tracks (0.8 fF to SAMPLEB, none
  to RST): gain match 0.327%, settle 0.30 mV (attempt 1).
- **The read line's first step into PBIAS.** Between readouts no row is selected and the sink
  holds the read line at 0 V, so the first row of a readout lifts it by about 1 V. With sixteen
  tiles and the periphery the read line met PBIAS, the sink's mirror line, through 3.7 fF (1.4
  fF in the periphery's track channel, 0.14 fF a tile where the read line's tap crosses the
  column's lines); PBIAS's kick changed the read current and recovered with a time constant near
  0.7 us, so the first rows of each readout drifted in their last 100 ns (0.30, 0.14, 0.07,
  0.04 mV for rows 0 to 3). Runs with one tile at a time on its schematic gave 0.198 mV (pixel
  extracted alone) and 0.188 mV (periphery extracted alone), against 0.036 mV with both on their
  schematics. An ideal 100 pF from PBIAS to VDDA in a copy of the bench cut the settle to 0.046
  mV but raised the gain match to 0.40%: the kick had shifted the two readouts' offsets
  differently and hidden part of the gain difference. The read line's track now runs last in
  the periphery's channel, above every other riser's end (0.23 fF to PBIAS): gain match 0.251%,
  settle 0.185 mV (attempt 2). No device of the CTIA takes PBIAS, so the line now stays in the
  periphery at the sink and no longer crosses the tiles (0.13 fF from the read line to PBIAS in
  all): settle 0.074 mV, with rows 1 to 15 at most 0.012 mV, and gain match 0.351%
  (attempt 3, kept).
- **Read gain.** The column pixel's read gain is 0.15% higher on the tiles than on the schematic
  (0.9971 to 0.9977 against 0.9957 to 0.9961 at tt, the same rise and fall over the sixteen
  pixels), while the single channel's S/H reads 0.9942 on both; a static sweep of the schematic
  read path gives 0.9892 at select widths of 10, 20 and 40 um alike (0.9898 for the channel's
  S/H), so the select's resistance is not the cause. The 0.15% comes from the drawn S/H with its
  select; what in it was not traced. The rows `column_read_gain` and `column_read_settle` stay
  pending with these figures.
- **What stayed.** The trimmed step of every pixel reads 49.99 to 50.12 mV at -20, 27 and 85 C
  (codes 17, 24 and 10 at tt, ss and ff; 16, 23 and 9 on the schematic with IREF 1 uA), the
  spread 0.13 to 0.16% (3 samples), crosstalk at most 0.010%, the column pixel's residue +1.00
  to +1.22 mV and its read-line residue -0.63 to -1.07 mV, a pixel's power 35.4 uW at tt with
  the periphery's sixteenth (33.3 uW before; the reference's 5 uA more is 1.0 uW of it). All
  from `signoff sim signoff/column.toml` of the benches at tt, ss and ff on the tiles.
- **Outside CI, on the tiles** (commit 571ef30's build). `make column-crosstalk`: the residue
  error with the fifteen neighbours' packet paths at 5 MHz +0.69, +0.70 and +0.66 mV at tt, ss
  and ff, within 0.07 mV of the lone pixel's; the read-line residue there -1.91, -2.25 and -2.05
  mV, so the residue post's 2 mV check stopped the target at ss and ff: the read gain's excess
  (pending) shows here too. `make trim-column CORNER=ss` (2,173 CPU-seconds, 36 minutes on one
  core): code 24, the two reads after an MSB change at ss, -20 C within 0.0027 LSB, the whole
  column through the read line 49.35 to 49.61 mV at 27 C, 1.3% below the scaled 50.08 mV (0.5%
  on the schematic column), pixel 0 highest and falling over the first rows as the read line's
  first-row settling does.
