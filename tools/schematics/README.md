# Schematic drafting scripts

The schematics in `cells/` were first written as text by these scripts, one folder for each block. The schematics are the sources from then on and are simulated as they stand. Rerunning a script overwrites any later edit of its cell. The bias and the clock path cells (bias, pi, pi_unit, cml2cmos, clkbuf) have no script here and are edited as schematics only.

| Folder | Cells |
|---|---|
| `frontend/` | term, ctle_low, ctle_high, couple |
| `la/` | la |
| `dac/` | offset_dac |
| `slicer/` | strongarm, sr_latch |
| `demux/` | dff, div2, dmx_buf |
