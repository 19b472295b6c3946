# Vintre

Vintre is the 16 Gb/s NRZ receive lane of a cable-equalising retimer, on the electrical side of an optical module. It takes data from the pads after a short or a long run of flex and twinax and delivers 16-bit words at 1 GHz. The design is pre-layout, on the ASAP7 predictive FinFET models (nmos_lvt and pmos_lvt), at 0.7 V ±5% from -20 to 100 °C.

What sets it apart is a cascaded CTLE whose stages split the cable loss by frequency band. We fit the long channel's loss in two bands, the steep region from about 2 to 8 GHz and the shallower tail below it. One source-degenerated CML stage (`ctle_low`) places its zero and pole on the tail, and two (`ctle_high`) place theirs on the steep band. One 4-bit code selects the switched R and C of all three stages, and the long channel needs code 7 to 9, so about half the range is left for the spread of the passives.

```
 inp/inn ─ term ─ ctle_low ─ ctle_high ─ ctle_high ─ couple ─┬─ la+dac (even) ─ strongarm ─ sr ─┐
 (pads)    vcm                                   settle ─┘   └─ la+dac (odd)  ─ strongarm ─ sr ─┴─ demux (2 x 1:4) ─ rx_data[7:0] @ 2 GHz
 clk_i/clk_q (bench, 8 GHz) ─ pi ─ cml2cmos ─ clkbuf ─ clk0, clk180 (slicers), dclk0, dclk180 (demux, dividers) ─ rx_clk1g
 bias: constant-gm core ─ CTLE and LA tails;  V/R reference ─ DAC units and interpolator
```

The limiting amplifier has two CML stages with a gain of 4.0 to 5.4 over the corners and 3.24 at the worst crossed corner (`benches/blocks/la_ac.sp`, schematic), the second one degenerated so that it stays linear over the DAC's range. A capacitor across that degeneration places a zero on the pole between the stages, so with junction areas the gain at 8 GHz is 0.957 (ff_hot) to 0.992 of the gain at 100 MHz at the locked corners and 0.954 to 0.975 at the crossed ones, and the response never rises above its low-frequency gain (`la_ac.sp` on fc41556, schematic). Its offset DAC (sign and 6 bits) is built from 63 one-fin unit sources and steers a side pair inside the first stage's tail, so the load current never depends on the code. Its two upper bits switch three equal groups of 16 units as a thermometer code, so no carry moves more than 31 units. The DAC units and the interpolator run from a V/R reference, half of VDD across a resistor of the loads' kind, so the DAC's step holds in millivolts over temperature. The coupling's `settle` input shorts its 200 kohm bias resistors for the first 190 ns of wake, which clears the level that a constant idle far end leaves on the coupling capacitors. The sequencer raises it for the first 200 cycles of every wait for the coupling. The transistor lane bench starts at its trained codes and never wakes, so it holds `settle` low.

No block is drawn, so the schematics carry the layout's parasitics as estimates. Every device has junction areas and perimeters (asej, adej, psej, pdej) set from its fin count and fingers in the two device symbols (`cells/sym/nfet.sym`, `pfet.sym`): each source or drain region is nfin x 27 nm, the kit's fin pitch, by 34 nm, the 54 nm gate pitch less the 20 nm gate, and fingers share their inner regions. Devices written in hand SPICE or Python take the same estimate from `vintre.spice.junctions`, and `tests/test_junctions.py` fails on any device without it. Every local net carries 0.15 fF of wire. The kit's cards also leave the gate's outer fringe to extraction, and `make fringe` puts it back as a sensitivity run (below).

## Results

Every transistor figure below comes from the schematic (no block is drawn): xschem cells netlisted with junction areas on every device and a wire load of 0.15 fF on every local net, on the kit's BSIM-CMG models. Model figures come from the NumPy statistical model (`vintre/model.py`), whose every parameter comes from block runs at the same corner. The table's figures are from one run of `.ci/run` on a clean clone of 7a05c9b, which runs `signoff run signoff/vintre.toml` whole. Prose figures below name their own runs, and many of them come from earlier trees.

The far end delivers 400 mVppd into a matched 100 ohm load with 20 ps edges. The pads are DC-coupled to the termination, which sets their common mode to 0.72 VDD through about 4.7 kohm, so the far end is AC-coupled or drives that common mode. It reaches them through the project's own channels: 10 cm of flex and 1 m of twinax (5.85 dB at 8 GHz) and 50 cm of flex and 3 m of twinax (18.15 dB), from `make channels`. No compliance with any standard is claimed for them. The lane runs on the long channel at the EQ, phase and DAC codes that the RTL sequencer trained in Icarus around the model at that corner (below). A transistor run of 144 bits proves no low error rate, and ngspice's devices are silent in transient, so these runs hold no noise.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, long channel, trained codes | 0 | 0 of 144 | 0 of 144 | 0 of 144 | 0 of 136 | 0 of 144 | schematic |
| EQ, phase and DAC codes of the lane run |  | 8, 62, 0, 0 | 8, 23, 0, 1 | 7, 58, 0, 0 | 9, 36, 0, 0 | 7, 34, 0, 0 | RTL on the model |
| Eye height at the slicer input (mV), the specification's row | at least 60 at ss | 557.1 | 533.6 | 456.6 | 527.0 | 548.8 | schematic |
| Best eye and its phase (mV, ps) |  | 600.2, +5.8 | 549.0, +3.2 | 482.5, +5.0 | 570.3, +3.2 | 573.9, +4.0 | schematic |
| Eye width (UI), stretch | at least 0.5 at ss | 0.89 | 0.90 | 0.80 | 0.90 | 0.82 | schematic |
| Linear eye at the LA input (mV), own stretch row | printed | 247.7 | 217.5 | 142.7 | 236.9 | 273.8 | schematic |
| LA-input eye one LA delay earlier (mV) |  | 233.6 | 224.5 | 140.7 | 236.7 | 281.9 | schematic |
| Model eye at the slicer input (mV) |  | 606.3 | 567.3 | 481.2 | 570.8 | 623.1 | model |
| Model against transistors at the slicer input (%) | at most 20 | 8.8 | 6.3 | 5.4 | 8.3 | 13.5 | both |
| Model eye at the LA input (mV) |  | 232.2 | 224.6 | 150.0 | 202.8 | 287.4 | model |
| Model against transistors at the LA input (%), own row | at most 20 | 6.3 | 3.3 | 5.1 | 14.4 | 5.0 | both |
| Demux load window, early / late (ps), own rows | at least 10 each | 61.8 / 53.7 | 62.4 / 52.2 | 62.2 / 52.6 | 60.4 / 53.4 | 62.2 / 54.8 | schematic |
| Energy per bit (pJ) | at most 1.8 at tt | 0.316 | 0.280 | 0.313 | 0.364 | 0.347 | schematic |
| Equaliser boost at 8 GHz, code 15 (dB) | at least 16 at ss |  | 20.45 | 20.54 |  |  | schematic |
| Differential return loss to 8 GHz (dB) | at least 10 | 13.6 | 11.9 | 12.8 | 14.5 | 13.7 | schematic |
| Offset after trim, worst of 16 seeds (mV) | at most 8 | 2.29 | 1.62 | 1.80 | 2.96 | 1.64 | schematic |
| Offset before trim, worst of 16 seeds (mV), stretch |  | 63.5 | 57.3 | 59.4 | 66.6 | 63.3 | schematic |
| PRBS31 errors, short channel, trained codes | 0 in 10^6 | 0 | 0 | 0 | 0 | 0 | model |
| Short channel EQ and phase code |  | 1, 39 | 1, 31 | 1, 35 | 1, 47 | 1, 11 | RTL on the model |
| Timing margin at 1e-12 (UI), stretch | at least 0.2 | 0.523 | 0.537 | 0.418 | 0.549 | 0.490 | model |
| Cold training, long channel (us) | at most 200 | 80.22 | 80.31 | 80.24 | 80.33 | 80.33 | RTL on the model |
| Wake to error-free data, short channel (us) | at most 2 | 0.794 | 0.790 | 0.794 | 0.778 | 0.786 | RTL on the model |
| Phase step: lost edges, worst period error (ps), lowest unit tail (V), own rows | 0, at most 4, at least 0.1 | 0, 1.15, 0.239 | 0, 0.83, 0.208 | 0, 1.18, 0.172 | 0, 0.66, 0.272 | 0, 0.78, 0.306 | schematic |
| clk180 from 62.5 ps after clk0, worst of 8 seeds (ps), own row | at most 5 | 1.71 | 3.30 | 2.50 | 4.26 | 1.10 | schematic |
| Logic bench failures, of 27 cases | 0, at least 4 cases | 0 |  |  |  |  | RTL on the model |
| Routing violations of the logic, stock OpenROAD flow | 0 | 0 |  |  |  |  | routed layout |
| Setup and hold slack of the routed logic, worse of WC and BC, 5% derate (ps) | at least 0 each | 57.0 and 23.7 |  |  |  |  | routed layout |
| Floorplan utilisation (%), pins off the edge, on a supply shape, moved, own rows | at most 50, 0, 0, 0 | 32, 0, 0, 0 |  |  |  |  | floorplan |

## Getting started

The project needs these tools on the machine: ngspice 45 with OSDI, xschem, Icarus Verilog 13, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and the `signoff` command, which is the project's sign-off. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the open list in `signoff/pending`, and `SIGNOFF FAIL` fails CI. CI installs Debian's python3 and python3-venv, and `make` installs the Python packages (NumPy 2, SciPy, scikit-rf, matplotlib, pytest and cocotb 2.1) into `build/venv`.

Run the model bench and then the transistor lane at its codes, at typical over the long channel (this builds everything first):

```
make lane CORNER=tt CHANNEL=long
```

It prints the bits compared, the errors, the eye at the trained phase and at its best phase, the linear eye at the LA input, the load window of the demux, the PRBS7 positions each slicer compared, the energy by block and the model's agreement at the slicer and at the LA input. `BITS=254` runs a pattern twice as long, which compares every position on both slicers. Run the tests with

```
make test
```

| Target | What it prints |
|---|---|
| `make model CORNER=...` | block figures, the codes that the RTL trains on both channels, train_us and wake_us, short-channel PRBS31 errors and the long channel's bathtub |
| `make train CORNER=... CHANNEL=...` | cold training and wake of the RTL around the model: the codes, train_us and wake_us, and the training trace drawn to `build/train_CORNER_CHANNEL.png` |
| `make logic` | the logic bench: every case with pass or FAIL, then the failures and the cases run |
| `make snapshot` | the tt block runs written to `tests/cases/front_end_tt.json`, the front end of the logic bench |
| `make stateye CORNER=... CHANNEL=...` | the statistical eye and bathtub, drawn to `build/stateye_CORNER_CHANNEL.png` |
| `make offset CORNER=...` | offset before and after trim over 16 seeds, the DAC's LSB and range; `TRANSFER=1` adds each seed's DNL |
| `make headroom CORNER=...` | every CML tail's VDS, load drops and DAC sources at full code in both signs |
| `make sleep CORNER=...` | rx_clk1g edges and the LA and DAC current with pd raised |
| `make phase-steps CORNER=... CHANNEL=...` | the lane with pi_code walked one code at a time across a quadrant boundary and back: rx_clk1g's periods and halves, short cycles, bits and errors |
| `make eq-search CORNER=... CHANNEL=...` | the EQ code with the widest pulse-response eye |
| `make term`, `make ctle` | return loss and boost at `CORNER` |
| `make ctle-ac CODE=n CORNER=...` | the equaliser's AC response from the pads to the last CTLE stage at code n (0 to 15), loaded as in the lane: gain at DC and 8 GHz, boost at 8 GHz, and the peak and its frequency, drawn with each channel's S21 to `build/ctle_ac_CORNER_coden.png` |
| `make deck DECK=benches/blocks/X.sp CORNER=...` | any block deck, at a locked or a crossed corner |
| `make wires` | every transistor row rerun with the wire load doubled (cwire 0.3 fF), each figure beside the last sign-off's, with the limit, both margins and whether the doubled figure meets it, written to `build/wires/table.md`, and the rerun's CPU seconds |
| `make fringe` | the same rows rerun on copies of the model cards with 15.06 aF of outer gate fringe a fin on each side (cfs and cfd), so that a 3+3-fin inverter reads the 0.62 fF of INVx1 in the ASAP7 INVBUF RVT TT Liberty view, written to `build/wires/fringe_table.md` |
| `make record RUN=... [WIRES_RUN=...]` | the datasheet's records taken from a clean clone after its CI run, and every plot that the datasheet credits to that run drawn from it (the statistical eye and the training trace by `make stateye` and `make train` in that clone); a missing one stops it |
| `make datasheet` | `doc/datasheet.md`, written from the committed records alone |
| `make floorplan` | the stock flow up to its floorplan into `build/floorplan`: utilisation, pins off the die's edge, on a supply shape or not where the pin script puts them, and CPU seconds |
| `make flow` | the logic through the stock ORFS asap7 flow into `build/flow`: synthesised cells, the router's and the antenna check's violations, and setup and hold slack at the WC and BC corners with the worse of each |
| `make signoff` | the whole sign-off; `.ci/run` does all of it from a clean clone |

No block is drawn, so the wire load of 0.15 fF on every local net is an estimate. `make wires` checks how much the figures depend on it (Doubled wire loads, below). It writes the corner headers again with cwire doubled into `build/wires/headers/` and hands them to the lane, offset and headroom benches through `SIGNOFF_HEADER`, as sign-off does, and to the term and ctle decks through `tools/run_deck.py --header`. Every deck that it wrote is checked for 0.3 fF before its figure is taken. The nominal column comes from the last sign-off run (`build/signoff/vintre/spec/values.csv`) and the headroom logs that `.ci/run` leaves in `build/checks/`, and the target stops before any run if one of them is missing. A bench that fails shows in the table as failed, with its reason. `WIRES_JOBS` benches run at once (4 by default), each one ngspice process, and the lane costs about 20 CPU minutes a corner. `WIRES_BENCHES` (lane, offset, headroom, ctle, term) and `WIRES_CORNERS` pick a part, for example `make wires WIRES_BENCHES=lane WIRES_CORNERS=tt`.

## Results in detail

The specification's eye row reads the slicer input, behind the LA, which limits near 300 mV a side. That figure says little about margin, because the LA clips the data. The linear eye at the LA input, at the same instants, is where the margin can fail, and we print it beside the clipped one. Halving it would still leave the slicer a large, clipped eye, so the LA-input figure is the one to watch. The model's agreement is held at both places, and both are within 20% at every corner. At the LA input the model was 20.06% high at ss_hot while one tanh stood for the whole CTLE chain, and it now takes each stage's limiting on its own (below).

The model bench runs the RTL in Icarus around the lane model at its own corner (below): a cold training of the long channel gives the training row, and a cold training of the short channel, a sleep with the far end idle high and a wake give the wake row and the short channel's codes. The DAC codes are 0 at every corner because the schematic's slicers carry no mismatch (0.24 mV of offset at tt against an LSB of 2.04 mV). The eye is read at each slicer's effective sampling instant, the crossing of its clock at the StrongARM moved by the StrongARM's aperture offset (2.6 to 6.4 ps, from the model bench's slicer run at the same corner, in which an LA at full swing drives the StrongARM). The best eye beside it is the largest opening of the worse slicer over the phase, and its phase is the offset from that instant. The LA-input eye one LA delay earlier is read at each instant less that LA's delay, measured in the same run from each LA input crossing to the next crossing of its output. The timing margin is an estimate from the model's bathtub on the long channel at the trained codes, built from the stage-by-stage waveform over a repeating PRBS15 (below). It assumes 2 mV rms of white noise to 8 GHz at the pads, carried through the linear front end (28 to 47 mV rms at the slicer input), with the LA's own noise from a `.noise` run at the corner added in power (2.9 to 3.6 mV rms), and 1 ps rms of random jitter acting through each sample's own slope. It is read at 1e-12 between the bathtub's 1 ps points. In `signoff sim signoff/vintre.toml model --corner C` on 4166720 (model) it reads 0.513 UI at tt, 0.446 at ss_hot, 0.547 at ss_cold, 0.484 at ff_cold and 0.477 at ff_hot, where the table's figures from the run of 433361d were read on the linear pulse (design notes, Bathtub from the stage-by-stage waveform).

The model splits its front end at the LA input. The response from the pads through the termination, the three CTLE stages and the coupling, loaded by both LAs, comes from an AC run of that chain at every code, with each stage's output written too. Each CTLE stage limits on its own, as L tanh(v / L) at its output, with L fitted to that stage's output against its own input in a DC sweep of the stages alone (about 261 mV at tt). The model's waveform passes through the first stage's transfer and tanh, then each later stage's own transfer and tanh, then the coupling, ahead of the LA's own response and tanh. Without any CTLE limit the model's eye at the LA input was 32.9% above the transistors' at tt, because the stages compress the outer levels of the data, and with one tanh for the whole chain it was still 20.06% high at ss_hot (design notes, CTLE limiting one stage at a time). At the fast corners the stages' tanh bends earlier than a degenerated stage does, so the model reads 15.0% low at ff_cold. The bathtub and the timing margin come from that same waveform. One period of PRBS15, 32767 bits from the all-ones state, goes through the stages, the coupling and the LA's own response as a pattern that repeats for ever, so the waveform is its steady state. At each offset from the locked instant every bit's sample gets the Gaussian tails of the noise and of the jitter through its own slope, and the slicer's offset and dead zone are taken as in the statistical eye. The statistical eye and training still take a memoryless stand-in: each stage's limit is carried to the slicer input by the gain from that stage's output, and a level passes through the three tanh curves in turn and then the LA's. Training therefore reads each phase's error rate from the linear pulse, with the pads' noise and the LA's own added in power as in the bathtub.

Energy at tt splits as 0.142 pJ/b for the CTLE, 0.103 for the two LAs with their DACs, 0.047 for the interpolator and clock buffers, 0.008 for the demux and dividers, 0.007 for the bias, 0.002 for the slicers and 0.001 for the termination divider.

Each slicer compares 72 of the 127 PRBS7 positions in a 144-bit run, and 17 of them are compared by both. `make lane BITS=254` runs 332 bit times and compares 272 bits, every position on both slicers. It was run once at each slow corner, outside CI, in the clean clone of 70e5545 after its CI run (before cml2cmos's second stages took their own feedback), and once before on the tree of a460f10 (one tanh for the CTLE chain in the model, the demux's enable not yet retimed):

| 254-bit lane run, long channel (schematic) | ss_hot, 70e5545 | ss_cold, 70e5545 | ss_hot, a460f10 | ss_cold, a460f10 |
|---|---|---|---|---|
| Bits compared, errors | 272, 0 | 272, 0 | 272, 0 | 272, 0 |
| Positions compared, even / odd / both | 127 / 127 / 127 | 127 / 127 / 127 | 127 / 127 / 127 | 127 / 127 / 127 |
| Eye height and width at the slicer input | 488.9 mV, 0.83 UI | 484.3 mV, 0.86 UI | 489.8 mV, 0.83 UI | 484.3 mV, 0.86 UI |
| Linear eye at the LA input | 173.4 mV | 156.4 mV | 174.2 mV | 156.4 mV |
| Model against transistors, slicer input / LA input | 6.5% / 7.1% | 2.4% / 6.4% | 15.2% / 20.1% | 8.1% / 14.3% |
| Demux load window, early / late | 62.7 / 51.1 ps | 62.8 / 53.1 ps | 64.4 / 51.8 ps | 64.1 / 53.3 ps |
| ngspice CPU time | 1254 s | 1014 s | 1026 s | 1069 s |

The eyes equal the 144-bit runs' to the printed digit, so the worst positions already fell to one slicer or the other in CI's pattern.

The offset bench (`make offset`) trims one phase over 16 fixed seeds with a threshold draw of 10 mV sigma on every transistor. Its DAC figures at the slicer input are below. Every worst LSB is within 3 mV, and every seed trims well inside the 8 mV row, but the range falls short of the 3.5 sigma that the plan asks for. A confirming transient at the trimmed code agrees with the predicted decision for 14 to 16 of the seeds at each corner, and every seed where it does not has trimmed to within 0.31 mV, inside the slicer's 2 mV resolution. `make offset CORNER=tt TRANSFER=1` steps every code of every seed: each draw is monotonic, and the worst DNL is 0.51 LSB against an aim of 0.5 (before junction areas, which move no DC figure of the bench). These two misses are open in `signoff/pending`.

| Offset bench, 16 seeds | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Worst LSB (mV) | 2.42 | 1.87 | 2.04 | 2.82 | 2.44 |
| Worst range (mV) | 99.2 | 79.2 | 85.6 | 111.1 | 93.4 |
| Sigma of the untrimmed offset (mV) | 32.8 | 28.5 | 30.6 | 34.8 | 31.3 |
| Range over sigma | 3.03 | 2.78 | 2.80 | 3.19 | 2.98 |

### Review checks on transistors

| Check | Run | Result |
|---|---|---|
| Headroom with the DACs at +63 and -63 | `make headroom`, ss_hot and ss_cold, in CI | every tail at least 0.1 V (the run fails below it). The LA's balanced load drops reach about 0.2 V at ss_hot, against the plan's 0.15 V, and stay open in `signoff/pending` |
| Sleep: pd raised on the running lane | `make sleep CORNER=tt`, with junction areas | rx_clk1g keeps toggling and the LA and DAC supply falls from 2.35 mA to 0.59 uA |
| Wake from both constant idle levels | `make deck DECK=benches/blocks/frontend_wake.sp`, five corners with junction areas (the four crossed corners before them) | each LA input within 0.19 mV of rest 200 ns after pd falls (5.4 mV at tt without `settle`, before junction areas) |
| Interpolator monotonic, one unit a code step | `benches/blocks/clock_phase.sp`, five corners with the code register and the new cml2cmos (tree of a3b6ea9); the four crossed corners before both | monotonic at every corner with one unit a step and every clk0 and clk180 edge kept. DNL 0.51 LSB at tt, 1.03 at ss_hot, 0.80 at ss_cold, 0.39 at ff_cold and 0.34 at ff_hot, and 0.84 LSB at the crossed corners (x_ss_hot_rc_low) before the register |
| Bias start-up from zero | `benches/blocks/bias_startup.sp`, five corners and four crossed corners, with junction areas | both references start within 8.6 ns |
| Bias budget | `benches/blocks/bias_op.sp`, tt | 166.9 uA, with the termination divider 196.9 uA against 0.2 mA |
| Demux load window | `benches/blocks/demux_window.sp`, driven through clkbuf, five corners and four crossed corners; the lane bench at every corner in CI | at least 64.1 / 50.9 ps in the block bench, bit order kept. Both banks take clk2g on dclk180 a whole period after it leaves, and every enable transfer keeps at least 10 ps of setup and hold slack beyond the flop's own (the least 10.1 ps of hold at ff_cold) |
| Bit order | every lane run compares bit by bit, even and odd apart | 0 errors on either phase |
| Phase steps across a quadrant boundary | `make phase-steps CORNER=ss_hot`, the code bits skewed | 16 one-code steps across code 15 to 16 and back with the bits up to 5 ps apart, no short rx_clk1g cycle and 0 errors of 272 bits (below) |

### Clock path and phase steps

rx_clk1g is divided from the interpolated clock, so a phase step that loses or adds an 8 GHz edge loses or doubles a word. The logic moves pi_code by one code at a time, at least four words apart, on the rising edge of rx_clk1g. The interpolator takes it on the next falling edge: its decoded row, column, unit-15 and sign lines pass through nine flip-flops of the `dff` cell clocked by `code_clk` (rx_clk1g in the lane), so every line changes on one edge whatever the skew among the six bits, and the logic's constraints hold pi_code to that edge (`flow/constraint.sdc`). Each line and its complement come from a pair of NAND-fed drivers that wait for each other and end at a fanout of about 4, so the line that turns a switch network on always moves first and the pair crosses above 0.6 V. At a quadrant boundary no thermometer line moves, only unit 15's select and one sign pair. cml2cmos takes the interpolator's output through a mirror-loaded pair on the interpolator's V/R reference, which rejects the output's common mode, AC-couples it into one inverter biased at its own trip point, and makes both clocks from that inverter's output through an inverter splitter with a cross-coupled pair, so clk0 and clk180 stay complementary through a step (design notes, Interpolator code register, and cml2cmos with a differential first stage).

The step bench (`vintre/step_bench.py`, `make step`, and the sign-off bench `step`) runs pi, cml2cmos, clkbuf and the real dividers from the bench's quadrature clocks, with both StrongARMs and their latches on clk0 and clk180 and the demux banks as the gate load of their clock pins. Ideal bench flip-flops launch the six code bits on rx_clk1g's rising edge, 100 ps after it and each bit up to 5 ps after bit 0, as the logic does; each is a master and a slave switch with a capacitor and an RC read by a threshold, so that the deck has one operating point (design notes, Operating point solved again at every event). The register's clock is rx_clk1g through a bench inverter, an ideal line and a second inverter. The line stands in for a layout skew, and its delay is one of four points over a 62.5 ps half period, so that the registered lines switch at different points of the interpolator's output. Capacitors of 0.6 of each line's gate load on the true lines or on the complements skew each pair by 2.7 to 3.8 ps both ways. A walk steps from one code inside a quadrant across its upper boundary and back, one code at a time. Every clk0, clk180 and rx_clk1g edge is counted across each step, each period is judged against its nominal less the step's own move, and the lowest voltage of every unit's tail is read. The bench then runs the clock path at rest over 8 fixed seeds of a 10 mV sigma threshold draw on every transistor and reads clk180's rising edge against 62.5 ps after clk0's. In the seeds ib_pi comes from an ideal source of the bias cell's own current at the corner, which the bench runs first, since the bias's start-up would set each seed's start and its draws move only the interpolator's current, which clk0 and clk180 share. Newton's method finds no operating point with the flip-flops in, so every run starts from a transient in 5 ps steps, 12 ns for the walk as for the lane and 5 ns for the seeds (design notes, Transient start with no Newton step).

All four walks cost 14 to 19 CPU minutes a corner (tt and ss_hot, below), against the 3 minutes that the plan gives the bench, so CI runs one walk a corner and the five corners take the boundaries, delay points and skew directions in turn (tt 15 to 16 at 10.0 ps with the true lines loaded, ss_hot 31 to 32 at 25.6 ps with the complements, ss_cold 47 to 48 at 41.2 ps with the true lines, ff_cold 63 to 0 at 56.9 ps with the complements, ff_hot 15 to 16 at 10.0 ps with the complements). The steps are two words apart in CI, where the sequencer keeps at least four, because the register samples 0.3 to 0.7 ns after the bits change and the clock has settled 0.75 ns after that. `make step ALL_WALKS=1 SPACING=4` runs every walk at a corner as the sequencer would step. Both reductions stay open in `signoff/pending` (`step_bench_cost`).

The clean-clone CI runs of 9585720 and 77c103b ended in SIGNOFF FAIL on the walk at ss_cold, whose operating point ngspice solved again at each event of the XSPICE flip-flops that then launched the bits (design notes, Operating point solved again at every event). With the analog flip-flops and the 5 ps transient start, the walk and its seeds met the four rows at all five corners (`signoff sim signoff/vintre.toml step --corner` each corner on this tree, the seeds still on the bias cell with its 12 ns start, schematic):

| Corner, walk, register clock delay, loaded lines | Lost edges | Period error (ps) | Lowest tail (V) | clk180 spacing over 8 seeds (ps) |
|---|---|---|---|---|
| tt, 14 to 16 and back, 10.0 ps, true | 0 | 1.15 | 0.239 | 1.70 |
| ss_hot, 30 to 32 and back, 25.6 ps, complements | 0 | 0.83 | 0.208 | 3.32 |
| ss_cold, 46 to 48 and back, 41.2 ps, true | 0 | 1.18 | 0.172 | 2.50 |
| ff_cold, 62 to 0 and back, 56.9 ps, complements | 0 | 0.66 | 0.272 | 4.25 |
| ff_hot, 14 to 16 and back, 10.0 ps, complements | 0 | 0.78 | 0.306 | 1.09 |

Those runs took 579 to 812 CPU s a corner with three benches at once on the machine, about 400 s of it the seeds. The seeds on the ideal reference moved no spacing by more than 0.02 ps at ss_cold and tt and took 159 and 163 CPU s for all 8 (`python -m vintre.step_bench --walk none`), and the whole bench with them took 266 CPU s at ss_cold (`signoff sim`, the same figures as above, clk180 within 2.50 ps), against the 3 minutes that the plan gives it.

Before CI's one-walk form, the four walks two words apart, with a fixed launch time of the code bits in place of the bench flip-flops, met every row at tt and ss_hot (the tree just before 46bdace, `python -m vintre.step_bench`): no edge lost or added, period errors of 1.15 and 1.36 ps, tails at least 0.239 and 0.207 V, clk180 within 1.63 and 3.85 ps of its place over the seeds, in 1144 and 843 CPU s on a loaded machine. The same walks four words apart met them at tt and ss_hot too (commit 61d88e0).

`benches/blocks/clock_phase.sp` sweeps all 64 codes with the register clocked after each code change. On the final cells (the tree of a3b6ea9, `python3 tools/run_deck.py benches/blocks/clock_phase.sp` at each corner, schematic) it is monotonic at all five corners, moves one unit a code step, and keeps all 383 clk0 and clk180 edges, every clk0 period between 123.9 and 129.6 ps. The worst DNL is 0.51 LSB at tt, 1.03 at ss_hot, 0.80 at ss_cold, 0.39 at ff_cold and 0.34 at ff_hot, against at most 0.87 LSB before the register, so ss_hot stays open in `signoff/pending` (`pi_dnl`).

`make phase-steps` runs the lane bench's transistor lane at the codes that the RTL trains on the model, with pi_code walked one code at a time across the quadrant boundary nearest the trained code and back, one step every word (four times as often as the sequencer may), while PRBS7 runs. The six bits change 3.47 ns past the start and every ns after, each up to 5 ps from the others, and the run fails when a step lands within 100 ps of rx_clk1g's falling edge, where the register samples. A cycle counts as short when either half is more than 4 codes shorter than that half before the first step, since rx_clk1g's two halves differ by 13 to 26 ps at rest. The received words are compared with the sent PRBS7 at one latency over the whole run, so a lost or doubled bit would show as errors.

| Phase-step run, ss_hot, long channel (schematic, tree of a3b6ea9) | Result |
|---|---|
| Codes of the lane, steps | EQ 8, DACs 0 and 1, pi_code 12 up to 20 across 15 to 16 and back, 16 steps |
| Short cycles | 0 |
| rx_clk1g period, shortest and longest (ps) | 996.6, 1003.3 |
| High half, shortest and longest, and at rest (ps) | 511.2, 512.9, 511.8 |
| Low half, shortest and longest, and at rest (ps) | 484.8, 492.1, 487.9 |
| Closest step to rx_clk1g's falling edge (ps) | 423.7 |
| rx_clk1g moved by the walk (ps) | 19.8 |
| Bits compared, errors | 272, 0 (0 even, 0 odd) |
| Simulated bit times, ngspice CPU time | 329, 1176 s |

At tt the same run (before the register, the bits unskewed, 313 bit times) gave no short cycle and no error in 256 bits.

### Logic

The logic (`rtl/`, synthesisable SystemVerilog, described in `doc/logic.rst`) runs on rx_clk1g. Its gearbox takes rx_data on both edges into a 16-bit word, earliest bit in bit 0. A self-synchronous PRBS7 and PRBS31 checker counts errors, and a run of zeros longer than the pattern allows (6 for PRBS7, 30 for PRBS31) counts as errors and as loss of signal. The sequencer trims both DACs by binary search with the last CTLE stage off, checks that the far end sends a signal, sweeps every EQ code and phase code for the widest error-free window and locks at its centre. Sleep keeps every code and raises pd, and wake probes each stored window edge by at most 4 codes before it re-centres. The phase code only ever moves by one code, at least 4 cycles apart. Every state has a time-out that ends in FAIL with its cause.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| rx_clk1g, rst_n | in | 1, 1 | the lane's 1 GHz clock; reset, asserted at once and released after two rising edges |
| rx_data | in | 8 | the demux's bytes, bits 2k even and 2k + 1 odd, earliest in bit 0 |
| addr, wdata, write | in | 4, 16, 1 | register port, sampled on the rising edge |
| rdata | out | 16 | the register addressed on the previous rising edge |
| word | out | 16 | received word, or the generator's pattern while CTRL.pattern is set |
| eq_code, pi_code | out | 4, 6 | equaliser and interpolator codes |
| dac_even, dac_odd | out | 7, 7 | offset DAC codes, sign in bit 6 |
| pd, pd_ctle3, settle | out | 1 each | sleep, last CTLE stage off for the trim, the coupling's settle switch |

| Addr | Register | Access | Fields |
|---|---|---|---|
| 0 | CTRL | read and write | [0] enable, [1] train (reads 0), [2] sleep, [3] prbs31, [4] manual, [5] pattern |
| 1 | STATUS | read | [0] trained, [1] busy, [2] fail, [5:3] fail cause (1 trim, 2 no window, 3 time-out, 4 loss of signal), [6] loss of signal, [7] slow wake, [12:8] state |
| 2 to 5 | EQ, PHASE, DAC_EVEN, DAC_ODD | read, write in manual mode | the codes on the lane's pins |
| 6 | WINDOW | read | [5:0] left edge, [11:6] right edge, [15:12] best EQ code |
| 7 | ERRORS | read, a write clears | the checker's saturating error count |
| 8 | CYCLES | read | the last training or wake, in units of 16 cycles |
| 9 | FAIL_STATE | read | [4:0] the state in which the last training or wake failed, coded as STATUS[12:8] (0 until a failure); a train write clears it |

The logic bench (`make logic`, and the sign-off bench `logic`) runs the RTL in Icarus 13 through cocotb 2.1. Its lane model (`vintre/lane_model.py`, `doc/logic_bench.rst`) turns the logic's pins into the slicers' decisions, drawn with a fixed seed from the model's error rate at the current codes, and it makes rx_clk1g, which keeps running in sleep and would be cut short by a phase jump. The bench's front end is the model's tt block runs, kept in `tests/cases/front_end_tt.json` (written by `make snapshot`), so it runs no ngspice. In the clean-clone CI run of 433361d it ran 27 cases (17 of the RTL alone and 10 around the model) with no failure, in 71.0 CPU s. The outcomes below are from the cocotb logs of the run of 70e5545, on the same RTL and the same snapshot.

| Case | Expected | Outcome at tt |
|---|---|---|
| reset_outputs_known | no X or Z on any output during or after reset | passed |
| gearbox_bit_order, pattern_generator_words | bytes in time order in word; the generator's words follow PRBS7 and PRBS31 | passed |
| prbs7_clean, prbs31_clean, prbs31_longest_run | no error and no loss of signal, also across PRBS31's run of 30 zeros | passed |
| prbs7_run_of_seven, stuck_low_far_end_raises_loss_of_signal | the run rule's errors, with STATUS[6] clear after one wrong bit and set after 96 zeros | passed |
| single_flipped_bit, errors_saturate_and_clear | one wrong bit counted 3 times; ERRORS saturates and a write clears it | passed |
| manual_registers_and_phase_walk | codes written and read back, the phase walking one code at least 4 cycles apart | passed |
| silent_far_end_fails_with_loss_of_signal, noisy_silent_far_end_fails_with_loss_of_signal, trim_out_of_range_fails | FAIL with cause loss of signal, also with 12.5 LSB rms of noise and a slicer trimmed near -50, and FAIL with cause trim, with the failing state in FAIL_STATE | passed |
| trim_wait_times_out, trim_step_times_out, check_times_out | the sequencer's timer written from the testbench past the state's normal exit: FAIL with cause time-out on the expected edge, and the stalled state in FAIL_STATE | passed |
| cold_training_long | trained, codes within the model's best window | 80.34 us, EQ 8, phase 29 (window 16 to 43), DACs +11 and -15 for offsets of +23 and -31 mV |
| cold_training_short | trained, codes within the model's best window | 80.32 us, EQ 3, phase 37 (window 23 to 51) |
| wake_from_idle_high, wake_from_idle_low | every code kept in sleep, rx_clk1g from the lane model, error-free after wake | 0.790 and 0.860 us, with the coupling's stored level of +-1.77 V (linear, at the slicer), codes unchanged, no error in 32,000 bits |
| wake_after_drift_of_four | drifts of +4 and then -4 codes on the window of 29: no slow wake, under 2 us, error-free | 1.090 and 1.012 us, no error |
| wake_after_drift | drift of 5 codes: slow-wake flag, then error-free | flag set, 6.10 us, locked at phase 0, no error |
| wake_times_out | the timer written past the wake's 200 cycles of settling: FAIL with cause time-out at its 256 cycles, FAIL_STATE the wake | passed |
| silent_far_end | FAIL with loss of signal | after 4,356 cycles, at the signal check, FAIL_STATE the signal check |
| no_window | the long channel's S21 squared: FAIL with cause no window within the time-out | after 80,148 cycles, FAIL_STATE the sweep |
| phase_steps | no phase step over one code or closer than 4 cycles | 3,496 changes over the training and wake runs, none |

![Training trace at tt, long channel](doc/img/training_trace.png)

The trace is drawn by `make train CORNER=tt CHANNEL=long` (RTL around the model), here by `make record` in the clean clone of 7a05c9b after its CI run, which printed train_us = 80.222 and wake_us = 0.778 for the long channel at EQ code 8 and phase code 62: the trim, the sweep of 16 EQ codes and the lock, then sleep and wake (dashed lines).

### Logic flow

The logic goes through the kit's stock OpenROAD flow (ORFS, asap7 platform) with `flow/config.mk`, `flow/constraint.sdc` and `flow/pins.tcl`, and the sign-off bench `flow` (`vintre/flow_bench.py`, also `make flow`) runs it whole and then times the routed block. Yosys reads the SystemVerilog through read_slang and maps at the kit's slow corner (WC), and placement, the clock tree and every repair see the slow and the fast (BC) corner together with 20 ps of setup and hold margin. RVT alone left the sequencer's phase arithmetic 87 ps short at WC, so the flow may swap critical cells to LVT. Every lane-facing pin (rx_data, rx_clk1g, eq_code, pi_code, dac_even, dac_odd, pd, pd_ctle3 and settle, 36 in all) sits on M5 on the bottom edge, each bus side by side on its own tracks between the supply stripes, and the flow places the register port, word and rst_n. The bench then opens the final layout with OpenRCX's SPEF once for each corner, with only that corner's Liberty loaded. It fails on a failed step, a missing or garbled report, a cell that synthesis left unmapped, and on partial timing at either corner: an instance with a signal pin whose cell is not in the corner's libraries, a driver with a load but no parasitics, or an unconstrained endpoint (`check_setup`). Drivers with no load (unused wdata bits, spare adder outputs and the clock tree's dummy loads) have no wire to extract, so they are listed in the timing log and not counted.

The SDC takes the lane's own timing, measured by `tools/lane_timing.py` in the transistor lane runs of the clean-clone CI run of 9ab9c5b at the five corners after the lane's 2 ns start-up (schematic). The figures below are in ps after the rx_clk1g edge named, earliest and latest over the corners, and the SDC holds them for each corner.

| Lane figure (ps) | Measured | In the SDC |
|---|---|---|
| Even byte (rx_data[0,2,4,6]) after a rising edge | 212.6 to 231.5 | input delay 212 to 232 |
| Even byte after a falling edge | 200.2 to 225.6 | input delay 200 to 226 |
| Odd byte (rx_data[1,3,5,7]) after a rising edge | 284.9 to 303.6 | input delay 284 to 304 |
| Odd byte after a falling edge | 272.7 to 297.9 | input delay 272 to 298 |
| High half of rx_clk1g | 505.8 to 512.7 | falling edge's source latency, 5.1 early and 12.9 late |
| Low half of rx_clk1g | 487.1 to 494.9 | (the same latency) |

rx_clk1g is 1000 ps on a 500 ps waveform with 10 ps of setup uncertainty for a phase step's short cycle. The duty is carried as source latency on the falling edge, so a path between the two edges sees the shorter half, and an input delay on the falling edge moves with it. pi_code is due 76 ps before the falling edge and held 20 ps after it, for the interpolator's code register. The register port arrives 50 to 200 ps after the rising edge, every other output is due 200 ps before the next one into 10 fF, and rst_n, which only clears the reset synchroniser, is a false path. Every path is derated by 1.05 late and 0.95 early.

| Flow bench, `signoff sim signoff/vintre.toml flow` on 8959912 (routed layout, OpenRCX parasitics) | WC | BC | Row |
|---|---|---|---|
| Worst setup slack (ps) | 57.0 | 227.1 | 57.0, at least 0 |
| Worst hold slack (ps) | 35.4 | 23.7 | 23.7, at least 0 |
| Router's DRC violations and antenna nets | 0 and 0 | | 0, at most 0 |
| Unlinked cells, unannotated loaded drivers, unconstrained endpoints | 0, 0, 0 | 0, 0, 0 | bench fails on any |
| pi_code spread: latest less earliest late arrival of the six bits (ps) | 16.9 | 11.2 | |
| pi_code window: latest late less earliest early arrival (ps) | 79.8 | 37.6 | |

The worst setup path at WC is pi_code[0] against its falling-edge output delay. In the same layout the rx_data inputs keep 291.3 ps (even) and 263.9 ps (odd) of setup slack and 40.9 and 87.6 ps of hold slack at WC, read by `find_timing_paths -from` each bank. That run took 791 CPU s, and the clean-clone CI run of 7a05c9b gave the same slacks and spreads in 769 CPU s.

Synthesis gives 3061 cells, every one in the kit's Liberty. The gearbox's early byte is 8 DFFLQx4 with no reset, since ASAP7 has no falling-edge flop with one. The flow took 1470 and 1588 CPU s on one thread in the runs of ecad57d and 433361d, most of it in the detailed router, and 747 to 772 CPU s in the clean-clone CI runs of 9ab9c5b, f8116c5 and 7a05c9b, against an aim of 12 minutes (`flow_cost` in `signoff/pending`). `doc/img/routed_logic.png` is the flow's own picture of its final routing (`reports/.../final_routing.webp.png`), shrunk by `tools/routed_plot.py`.

![Routed logic](doc/img/routed_logic.png)

#### Floorplan bench

The sign-off bench `floorplan` (`vintre/floorplan_bench.py`, also `make floorplan`) runs the same flow only to its `floorplan` target, which synthesises the logic, makes the floorplan, places the pins of `flow/pins.tcl` and builds the power grid. It takes the utilisation from the `Design area ... utilization.` line of the power grid step's log (`2_4_floorplan_pdn.log`), which counts the tap cells. `flow/floorplan_check.tcl` then opens `2_floorplan.odb` in OpenROAD and writes the die, each routing layer's pitch, every signal pin shape and every VDD and VSS shape (the grid's wires and the supply pins, vias left out) in database units, and the bench counts the pins from that report.

| Figure | What is counted | Row |
|---|---|---|
| `floorplan_utilisation_pct` | utilisation in the power grid log | `floorplan_utilisation`, at most 50 |
| `floorplan_pins_off_boundary` | signal pins with no shape on the die's edge | `pins_off_edge`, at most 0 |
| `floorplan_pins_on_supply` | signal pins with a shape that overlaps or abuts a supply shape on its own layer | `pins_on_supply`, at most 0 |
| `floorplan_pins_misplaced` | pins of the pin script with no shape on the script's layer within one track pitch of its location | `pins_moved`, at most 0 |

The limit of 50% is the densest floorplan of this block that the detailed router has finished with no violation (design notes, Detailed routing at 40% utilisation). The other 54 pins are placed by the flow only after global placement, so the bench prints their count as `floorplan_pins_unplaced` and judges nothing on them. A stopped flow, a missing ODB, log or report, or a line of the report or the pin script that can't be read fails the bench.

| `signoff sim signoff/vintre.toml floorplan` on 61c651f | Clean tree | `core_too_small` applied | `pin_on_supply` applied |
|---|---|---|---|
| Utilisation (%) | 32 | 112 | 32 |
| Pins off the edge | 0 | 0 | 1 |
| Pins on a supply shape | 0 | 0 | 0 |
| Pins not where the script puts them | 0 | 0 | 0 |
| CPU s | 53.4 | 56.6 | 54.6 |

With all 36 lane-facing pins in the pin script, `signoff sim signoff/vintre.toml floorplan` on 3e37326 gave 32% utilisation, no pin off the edge, on a supply shape or moved, and 54 pins left to the flow, in 63.9 CPU s.

### Doubled wire loads

No block is drawn, so the one layout step of this design is to double the wire load on every local net. `make wires` reran every transistor row with cwire at 0.3 fF, with junction areas on every device, in the clean clone of 70e5545 after that clone's CI run, whose figures are the nominal column. Every doubled figure meets its limit. The rerun took 4808 CPU s (80.1 CPU minutes), the lane 744 to 1053 s a corner.

| Row (schematic, cwire doubled) | Limit | Corner | Nominal | Doubled | Doubled margin |
|---|---|---|---|---|---|
| PRBS7 errors, long channel, trained codes | 0 | every corner | 0 | 0 (144 bits) | met |
| Eye height (mV) | at least 60 | ss_hot / ss_cold | 488.9 / 484.3 | 491.0 / 485.7 | 431.0 / 425.7 |
| Eye width (UI), stretch | at least 0.5 | ss_hot / ss_cold | 0.832 / 0.864 | 0.824 / 0.864 | 0.324 / 0.364 |
| Energy per bit (pJ) | at most 1.8 | tt | 0.3102 | 0.3135 | 1.487 |
| Model against transistors, slicer input (%) | at most 20 | tt / ss_hot / ss_cold / ff_cold / ff_hot | 9.6 / 6.4 / 2.4 / 9.1 / 10.4 | 8.7 / 5.8 / 2.1 / 8.6 / 12.7 | 7.3 worst (ff_hot) |
| Model against transistors, LA input (%), own row | at most 20 | tt / ss_hot / ss_cold / ff_cold / ff_hot | 1.7 / 6.8 / 6.1 / 15.0 / 8.0 | 7.6 / 5.1 / 9.9 / 14.9 / 6.7 | 5.1 worst (ff_cold) |
| Linear eye at the LA input (mV), own stretch row | printed | tt / ss_hot / ss_cold / ff_cold / ff_hot | 203.0 / 173.4 / 156.4 / 239.5 / 293.1 | 244.6 / 173.7 / 148.9 / 233.7 / 253.8 | |
| Demux load window, early / late (ps), own rows | at least 10 each | worst of five | 62.7 / 51.1 | 61.8 / 49.1 | 51.8 / 39.1 |
| Boost at code 15 (dB) | at least 16 | ss_hot / ss_cold | 20.45 / 20.55 | 20.45 / 20.54 | 4.45 worst |
| Return loss (dB) | at least 10 | worst, ss_hot | 11.86 | 11.86 | 1.86 |
| Offset after trim (mV) | at most 8 | worst, ff_cold | 2.47 | 2.47 | 5.53 |
| Offset before trim (mV), stretch | none | worst, ff_cold | 67.2 | 67.2 | |
| Tail headroom (V) | at least 0.1 | ss_hot / ss_cold | 0.158 / 0.116 | 0.158 / 0.116 | 0.016 worst |

The doubled load slows the clock path, so the RTL trains other phase codes at every corner (tt 26 against 30, ss_hot 17 against 21, ss_cold 19 against 54, ff_cold 34 against 35, ff_hot 33 against 3) and at tt and ff_hot another EQ code (8 and 7, against 7 and 8). The LA-input eye moves with those codes, from 244.6 mV at tt to 148.9 mV at ss_cold, and the model follows it within 15% at every corner.

### Gate fringe

The kit's cards also leave the gate's outer fringe to extraction (cfs = cfd = 0), so a 3+3-fin inverter on the cards reads 0.349 fF at its input, where INVx1_ASAP7_75t_R in the ASAP7 INVBUF RVT TT Liberty view, which includes its extracted wiring, has 0.620 fF. `make fringe` puts 15.06 aF a fin back on each side of every gate, on copies of the model cards, which brings the inverter to 0.620 fF, and reruns every transistor row. It was run once, outside CI, in the clean clone of a460f10 after its CI run, whose figures are the nominal column. It took 4740 CPU s.

| Row (schematic, with the gate fringe) | Limit | Corner | Nominal | Fringe |
|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | tt, ff_cold, ff_hot | 0 | 0 of 144 |
| PRBS7 errors, long channel | 0 | ss_hot | 0 | not measured: the model bench's timing run found no clk0 edge in the last period of phase code 16 |
| PRBS7 errors, long channel | 0 | ss_cold | 0 | not measured in that run (the demux's load clock never rose); 0 of 144 in the rerun of e00acf2, with an eye of 424.4 mV and the model within 8.1% |
| Eye height at the slicer input (mV) | at least 60 | tt / ff_cold / ff_hot | 533.9 / 520.5 / 570.0 | 463.4 / 480.6 / 494.5 |
| Model against transistors at the slicer input (%) | at most 20 | tt / ff_cold / ff_hot | 13.3 / 11.1 / 11.0 | 25.5 / 17.3 / 22.9, missed at tt and ff_hot |
| Energy per bit (pJ) | at most 1.8 | tt | 0.310 | 0.317 |
| Boost at code 15 (dB) | at least 16 | ss_hot / ss_cold | 20.45 / 20.55 | 18.73 / 19.44 |
| Return loss (dB) | at least 10 | worst, ss_hot | 11.86 | 11.28 |
| Offset after trim (mV) | at most 8 | tt / ff_cold / ff_hot | 2.40 / 2.47 / 2.23 | 1.70 / 2.69 / 1.56 |
| Offset after trim (mV) | at most 8 | ss_hot / ss_cold | 1.62 / 2.39 | not measured: the SR latch sat at 0.42 and 0.19 V at the end of the confirming run |
| Tail headroom (V) | at least 0.1 | ss_hot / ss_cold | 0.158 / 0.116 | 0.158 / 0.116 |

The passive and DC rows hold with the fringe, but the clocked circuits do not at the slow corners: the clock path at ss_hot, and the slicer's latch at both slow corners. The demux's gated load at ss_cold failed in that run, before the even bank's enable was retimed on dclk180, and the lane at ss_cold passed in a rerun of the lane alone (`make fringe WIRES_BENCHES=lane WIRES_CORNERS="ss_cold ss_hot"`, clean clone of e00acf2 after its CI run, 1540 CPU s), where ss_hot stopped again at the clock path. The cause there was a common-mode step at the interpolator's output on every code change, which cml2cmos, converting each side on its own, could not reject: both of its second stages left their trip points together and the clock stopped for up to five periods. cml2cmos's second stages now take their own 40 kohm feedback, as the first stage has. With the fringe, `clock_phase.sp` then finds an edge in the last period of every code at ss_hot and ss_cold, but still loses 3 to 6 edges on code steps over the sweep and is not monotonic (DNL -2.60 LSB at ss_hot), and the lane with the fringe has not been run again at ss_hot. The same change cut the clock path's delay by 5 to 16 ps at every corner without the fringe, and the whole lane carries PRBS7 at every corner in the CI run above. The model's agreement at the slicer input misses at tt and ff_hot, although the model's block runs take the same fringed cards, and that cause has not been separated. These items stay open in `signoff/pending` (design notes, Gate fringe at the slow corners, and Clock held after a code step with the gate fringe).

The slicer has since been reworked for the fringe: its SR latch is driven from both StrongARM outputs, so a falling q no longer waits for the losing output, and the StrongARM's input pair is 3 fins x 4 with a 1-fin pmos across its outputs in reset. Run alone on the fringed cards (schematic, bb2fe7e, outside `make fringe`), the model bench's slicer run at ss_hot settles every aperture decision within 26.2 mV of its rail at 61 ps, against 66.5 mV, and `slicer_sense.sp` decides 2 mV in 50.4 ps at ss_hot and 50.1 ps at ss_cold. The offset bench's confirming run with the fringe (95f64f9) still leaves the latch at 0.286 V (ss_hot) and 0.158 V (ss_cold), each on a seed trimmed to within 0.25 mV, so that row stays open (design notes, Slicer regeneration with the gate fringe). The rows above still show the cells of a460f10. On the new cells (code of 95f64f9) the lane bench at ss_hot carries PRBS7 with no error in 144 bits, with an eye of 479.7 mV without the fringe and 405.4 mV with the fringed header given as `SIGNOFF_HEADER`, where the model agrees within 9.4% at the slicer input and 19.0% at the LA input (LA-input eye 55.6 mV).

The clock path was redesigned since those runs (the interpolator's code register and cml2cmos's differential first stage, above). With the fringe, cml2cmos alone kept every edge at both slow corners but put clk180 16.43 ps (ss_hot) and 7.73 ps (ss_cold) from its place over the 8 seeds, on the interpolator before its register (design notes, cml2cmos with a differential first stage), and the LA's gain at 8 GHz is 0.791 to 0.879 of DC over the nine corners against 0.9. On the final clock path with the fringed cards (tree of 9585720), the step bench's CI walk at ss_hot lost no edge, kept every unit tail at 0.206 V and every period within 2.38 ps of its nominal and move, but clk180 sat 10.70 ps from its place for one of the 8 seeds against 5 ps, and at ss_cold one seed's clock path never started, so that run stopped. `clock_phase.sp` with the fringe is monotonic at ss_cold with every edge kept (worst DNL 0.97 LSB) and at ss_hot (1.30 LSB). The whole lane with the fringe has not been run on the final clock path, so `fringe_slow_corners` stays open in `signoff/pending`.

### Crossed corners

The locked corners pair slow devices with slow passives. Resistors and capacitors spread on their own, so each block's shortest bench was run once, outside CI, at four crossed corners of `tools/corners.py`: slow devices at 0.665 V with R and C x0.85 at -20 and 100 °C, fast devices at 0.665 V and 100 °C, and fast devices at -20 °C with R and C x1.15.

| Bench | x_ss_cold_rc_low | x_ss_hot_rc_low | x_ff_hot_low_vdd | x_ff_cold_rc_high |
|---|---|---|---|---|
| Long / short channel EQ code (`make eq-search`) | 11 / 2 | 12 / 3 | 9 / 2 | 8 / 2 |
| Boost at code 15 / code 0 (dB, `frontend_chain.sp`) | 20.10 / 3.27 | 17.45 / 2.87 | 23.05 / 3.46 | 25.06 / 3.84 |
| Return loss (dB, `term.sp`) | at least 11.7 at every crossed corner (before junction areas) | | | |
| LA gain and its gain at 8 GHz over DC (`la_ac.sp`, fc41556) | 4.51, 0.974 | 3.24, 0.975 | 4.46, 0.954 | 5.72, 0.974 |
| Wake, worst LA input at 200 ns (mV, before junction areas) | 0.075 | 0.081 | 0.035 | 0.018 |
| Interpolator, worst DNL (LSB, `clock_phase.sp`, before cml2cmos's second-stage feedback) | 0.78, monotonic | 0.84, monotonic | 0.39, monotonic | 0.50, monotonic |
| Slicer, decision on 2 mV, q falling (`slicer_sense.sp`) | 40.5 ps | 43.2 ps | 31.2 ps | 25.0 ps |
| Clock path, bench pins to clk0 (`clock_timing.sp`) | 56.1 ps | 60.2 ps | 53.2 ps | 51.7 ps |
| StrongARM aperture offset behind the LA (model bench's slicer run) | 6.45 ps | 5.99 ps | 5.14 ps | 3.20 ps |
| Demux load window, early / late margin (ps, `demux_window.sp` through clkbuf) | 65.4 / 52.6 | 65.4 / 51.4 | 65.4 / 54.2 | 65.5 / 55.4 |

Every figure above comes from the schematic with junction areas, except the two rows marked as before them. The interpolator's row was not run again after cml2cmos's second stages took their own feedback (design notes, Clock held after a code step with the gate fringe), which cut the clock path's delay by 6 to 14 ps at these corners. Every block works at the crossed corners. With the junctions in, the clock path had stopped at x_ss_hot_rc_low, where the interpolator's output swings only 43 mV and the keepers in cml2cmos held its output, and code 15 of the equaliser gave 16.10 dB there. cml2cmos lost its keepers and was widened, and ctle_high's code-15 degeneration went from 355 to 415 ohm with its segments sized for the switches' measured resistance, so code 15 now gives 17.45 dB at x_ss_hot_rc_low and code 0 stays under 4 dB at every corner. The long channel still finds a code with codes in hand at every crossed corner.

### Planted faults

Five slips that a designer could make are planted by `signoff run` in a copy of the project, each a patch in `tests/faults/`. All five were in the clean-clone CI runs of f8116c5 and 7a05c9b, and each run caught all five. Each side of the termination drawn as 100 ohm is caught by the return-loss row. The pad capacitance entered in picofarads is caught by the model's PRBS31 run on the short channel, where the RTL's training ends in FAIL with no window and the run at the codes it left counts errors. A PRBS31 run limit of 30 zeros in the checker, one short, is caught by the logic bench's case on PRBS31's longest run.

The layout slip, a core fixed by hand at 20 by 20 um, stopped the whole flow at its first global placement in that run (`[ERROR GPL-0301] Utilization 121.897 % exceeds 100%`), so the flow bench gave no figure and sign-off counted it as a miss. It is now aimed at the floorplan bench, which reads 112% on the patched copy against the utilisation row's 50% (table above). The fifth slip gives rx_data[3] y = 20 um with no `-force_to_die_boundary`, which puts the pin inside the core on the track of an M5 VDD stripe. The power grid is built after the pins and cuts the stripe around it, so the pin touches no supply shape, and the bench catches it as a pin off the edge. Sign-off caught both in the clean-clone CI runs of f8116c5 and 7a05c9b.

### Simulation cost

The transistor lane sets CI's length. ngspice's own CPU time for the lane at tt on the long channel, 235 simulated bit times with the first-lane cells, was 1646 s with `.tran 0.5p` and 1074 s with 1 ps steps and an explicit largest step (7.0 and 4.6 CPU s a bit time, on a loaded 8-core machine). With the cut-down interpolator and DACs, the junction areas and 205 simulated bit times, the lane runs of the clean-clone CI run of 433361d took 745 to 1106 CPU s, 3.6 to 5.4 CPU s a bit time, against an aim of 2 s that stays open. The same decks took 610 to 911 s in the run of ecad57d an hour before, on the same machine, so the figure moves by about a fifth from run to run. Newton's method, gmin stepping and source stepping find no operating point of the lane at ss_cold or ff_cold, and those tries cost about 45 CPU s before the 20 ns transient start in 2 ps steps that stood in for them (309 CPU s at ss_cold). The lane, like every deck with the clock path's flip-flops, now goes straight to a transient start in 5 ps steps for 12 ns (75 CPU s at ss_cold), and runs in 1.5 ps steps, again in 1 ps steps if ngspice stops on its time step (design notes, Transient start with no Newton step, and Lane transient in 1.5 ps steps). On this tree (`signoff sim signoff/vintre.toml lane` at each corner, schematic, other runs beside it) ngspice took 501 CPU s at tt, 319 at ss_hot, 332 at ss_cold and 506 at ff_cold, 1.6 to 2.5 s a bit time, with 0 errors at each and eyes within 0.7% of the 1 ps runs'.

Every bench runs the block decks that it reads in its own run folder: the model and lane benches each simulate the five block runs at their corner, about 250 CPU s. `vintre.bench --reuse` reads only block runs that the same command left in its folder, which each run marks when it has finished them, and `make train` always simulates its own.

The clean-clone CI run of 7a05c9b (`CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` in a fresh clone, the machine otherwise idle) ended in SIGNOFF PASS with exit 0: 29 of 29 rows met and all five planted faults caught. It took 134.3 CPU minutes of user and system time (7950 s user and 109 s system) and 31.5 minutes on 8 cores, against an aim of 150 and a budget of 180. In it the lane bench took 521 to 592 CPU s a corner with its own block runs (ngspice's lane deck 352 to 394 s of it, 1.7 to 1.9 s a bit time), the model bench 146 to 213 s with its own, the step bench 286 to 384 s, the flow 769 s and the floorplan bench 53 s. The run of f8116c5, before the constraints changed, gave SIGNOFF PASS in 148.2 CPU minutes and 34.9 minutes with two flow runs beside it on the machine, and its lane decks took 1.9 to 2.2 s a bit time, so the lane's cost a bit moves with the machine's load. The run of 9ab9c5b, with the model bench still copying the lane's block runs and no floorplan bench, took 117.5 CPU minutes.

## Datasheet

[`doc/datasheet.md`](doc/datasheet.md) holds every sign-off row at every corner it is judged at, with its limit, worst margin and source, and beside them the open list, the lane's figures, the energy by block, the offset trim, the headroom, the doubled-wire table, the logic's ports and register map, and the plots. `make datasheet` writes it from the small records in `doc/records/` alone, so it runs in a clean clone before anything is built. `make record RUN=<clone>` takes those records from a clean clone after its CI run: signoff's spec table and values, each corner's lane and offset figures without waveforms, the headroom logs, the channels and the open list, with a record of the clone's commit and verdict. It redraws `doc/img/eye_ss_cold_long.png` and `doc/img/offset_trim_tt.png` from the same run. `WIRES_RUN=<clone>` names the clean clone whose `make wires` table is taken when RUN has none. A test fails when the committed datasheet differs from what the records give, so `make datasheet` follows any change to the records or the limits.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic per leaf cell, the interpolator's unit cell, and the project's device symbols |
| `lane/` | hand-written SPICE above the leaves: `la_dac`, `demux4` and `clkdiv`, and the lane |
| `rtl/` | the lane logic in SystemVerilog, one module a file |
| `benches/` | the sign-off decks (`term.sp`, `ctle.sp`), block decks in `benches/blocks/`, and the logic's cocotb cases and harness in `benches/logic/` |
| `vintre/` | Python: channel models, the statistical model and its block runs, the lane model and the logic bench, the model and lane benches, the offset bench, PRBS and measurements |
| `tools/` | the netlister, the corner headers, the deck runner and the lane timing that the SDC takes |
| `tests/` | pytest tests, the project's own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | the design review, design notes and plots |

![Slicer input at tt](doc/img/eye_tt_long.png)

![LA input at tt](doc/img/la_eye_tt_long.png)

![Statistical eye and bathtub at tt](doc/img/stateye_tt_long.png)

The eye plots are drawn from the tt lane run of the clean-clone CI run of 7a05c9b (schematic) by `make record`, which runs `build/venv/bin/python -m vintre.plots RUN doc/img/eye_tt_long.png` and `... --at la RUN doc/img/la_eye_tt_long.png` on that run's `lane` folder, the statistical eye (model) by `make stateye CORNER=tt CHANNEL=long`, which `make record` runs in that clone after its CI run, and the channel plot by `build/venv/bin/python tools/make_channels.py build/channels --plot doc/img/channel_loss.png`.

![Channel loss](doc/img/channel_loss.png)
