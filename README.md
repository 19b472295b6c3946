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

RESULTS_TABLE

## Getting started

The project needs these tools on the machine: ngspice 45 with OSDI, xschem, Python 3.11, GNU make and the `signoff` command, which is the project's sign-off. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the open list in `signoff/pending`, and `SIGNOFF FAIL` fails CI. The Python packages (NumPy, SciPy, scikit-rf, matplotlib, pytest, cocotb) are installed into `build/venv` by `make`.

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
