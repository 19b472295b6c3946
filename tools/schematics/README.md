# Schematic drafting scripts

The schematics in `cells/` were first written as text by these scripts, one folder for each block. The schematics are the sources from then on and are simulated as they stand. `cells/bias.sch` gained its ninth output by hand after `slicer/bias_cells.py` wrote it, so rerunning a script overwrites any such edit of its cell.

| Folder | Cells |
|---|---|
| `frontend/` | term, ctle_low, ctle_high, couple |
| `slicer/` | strongarm, sr_latch, bias |
| `demux/` | dff, div2, dmx_buf |
| `clock/` | pi, cml2cmos, clkbuf |
