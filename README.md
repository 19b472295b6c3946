# Vintre

Vintre is the 16 Gb/s NRZ receive lane of a cable-equalising retimer, on the electrical side of an optical module. It takes data from the pads after a short or a long run of flex and twinax and delivers 16-bit words at 1 GHz. The design is pre-layout, on the ASAP7 predictive FinFET models (nmos_lvt and pmos_lvt), at 0.7 V ±5% from -20 to 100 °C.

What sets it apart is a cascaded CTLE whose stages split the cable loss by frequency band. We fit the long channel's loss in two bands, the steep region from about 2 to 8 GHz and the shallower tail below it. One source-degenerated CML stage (`ctle_low`) places its zero and pole on the tail, and two (`ctle_high`) place theirs on the steep band. One 4-bit code selects the switched R and C of all three stages.

```
 inp/inn ─ term ─ ctle_low ─ ctle_high ─ ctle_high ─ couple ─┬─ la+dac (even) ─ strongarm ─ sr ─┐
 (pads)    vcm                                                └─ la+dac (odd)  ─ strongarm ─ sr ─┴─ demux (2 x 1:4) ─ rx_data[7:0] @ 2 GHz
 clk_i/clk_q (bench, 8 GHz) ─ pi ─ cml2cmos ─ clkbuf ─ clk0, clk180 (slicers), dclk0, dclk180 (demux, dividers) ─ rx_clk1g
 bias (constant gm) ─ every CML tail
```

## Results

Every figure below comes from the schematic (no block is drawn yet): xschem cells netlisted with a wire load of 0.15 fF on every local net, on the kit's BSIM-CMG models. The lane runs are `make lane CORNER=...` (the lane bench, `vintre/lane_bench.py`), with the codes in `benches/lane_codes.toml`, and carry 176 bits of PRBS7 after 2 ns of start-up. The far end delivers 400 mVppd into a matched 100 ohm load with 20 ps edges, through the project's own long channel (50 cm of flex and 3 m of twinax, 18.15 dB at 8 GHz, and the short one 5.85 dB, from `make channels`). No compliance with any standard is claimed for these channels. A transistor run this short proves no low error rate, and ngspice's devices are silent in transient, so these runs hold no noise. The other figures are from `make ctle`, `make term`, `make sleep` and `make headroom`.

| Row of the specification | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 errors, long channel, transistors | 0 | 0 of 176 | 0 of 176 | 0 of 176 | 0 of 176 | 0 of 176 |
| Eye height at the slicer input (mV) | at least 60 at ss | 89.3 | 91.7 | **51.1** | 81.3 | 115.5 |
| Eye width at the slicer input (UI), stretch | at least 0.5 at ss | 0.91 | 0.86 | 0.90 | 0.94 | 0.91 |
| Energy per bit, every block (pJ) | at most 1.8 at tt | 0.364 | 0.334 | 0.348 | 0.407 | 0.397 |
| Equaliser boost at 8 GHz, code 15 (dB) | at least 16 at ss | 23.0 | 21.6 | 19.9 | 20.7 | 23.8 |
| Differential return loss to 8 GHz (dB) | at least 10 | 14.2 | 12.2 | 13.2 | 15.1 | 14.2 |

The eye height at ss_cold misses its row and stays open in `signoff/pending`. The offset, the statistical model (short channel, training, wake and timing margin), the logic and its flow are not built yet, and their rows are open too.

Energy at tt splits as 0.158 pJ/b for the CTLE, 0.148 for the two LAs with their DACs, 0.042 for the interpolator and clock buffers, 0.011 for the bias, 0.003 for the demux and dividers, 0.001 for the slicers and 0.001 for the termination divider.

| Review check on transistors | Corner | Result |
|---|---|---|
| Sleep: `make sleep` raises pd on the running lane | tt | rx_clk1g kept toggling, LA and DAC supply fell from 3.37 mA to 0.57 uA |
| Headroom: `make headroom`, DAC at +63 and -63 | ss_hot | lowest tail VDS 0.159 V (first CTLE stage) |
| Headroom: `make headroom`, DAC at +63 and -63 | ss_cold | lowest tail VDS 0.130 V |
| Bit order: every lane run compares bit by bit, with even and odd errors apart | all | 0 errors on either phase |

![Slicer input at tt](doc/img/eye_tt_long.png)

The eye plot is generated from the tt lane run above by `build/venv/bin/python -m vintre.plots build/runs/lane/tt_long doc/img/eye_tt_long.png`, and the channel plot by `build/venv/bin/python tools/make_channels.py build/channels --plot doc/img/channel_loss.png`.

![Channel loss](doc/img/channel_loss.png)

## Getting started

The project needs these tools on the machine: ngspice 45 with OSDI, xschem, Python 3.11, GNU make and the `signoff` command, which is the project's sign-off. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the open list in `signoff/pending`, and `SIGNOFF FAIL` fails CI. The Python packages (NumPy, SciPy, scikit-rf, matplotlib and pytest) are installed into `build/venv` by `make`.

Run the transistor lane at typical over the long channel (this builds everything first):

```
make lane CORNER=tt CHANNEL=long
```

Run the tests:

```
make test
```

Other targets: `make term CORNER=ss_hot` and `make ctle CORNER=ss_cold` run the return-loss and boost benches, `make deck DECK=benches/blocks/slicer_sense.sp CORNER=ss_cold` runs any block deck, and `make signoff` runs the whole sign-off. `.ci/run` does all of it from a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic per leaf cell, and the project's device symbols |
| `lane/` | hand-written SPICE above the leaves: `la_dac`, `demux4` and `clkdiv`, and the lane |
| `benches/` | the sign-off decks (`term.sp`, `ctle.sp`), block decks in `benches/blocks/`, and the lane's codes |
| `vintre/` | Python: channel models, PRBS, the lane bench and its measurements |
| `tools/` | the netlister, the corner headers and the deck runner |
| `tests/` | pytest tests, with the project's own inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | the design review, design notes and plots |
