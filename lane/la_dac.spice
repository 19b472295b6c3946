* la_dac: one limiting amplifier with its offset DAC on the first stage's loads
.subckt la_dac inp inn outp outn sign d0 d1 d2 d3 d4 d5 pd ib_la ib_dac vdd vss
xamp inp inn outp outn midp midn pd ib_la vdd vss la
xdac midp midn sign d0 d1 d2 d3 d4 d5 pd ib_dac vdd vss offset_dac
cwire_midp midp vss {cwire}
cwire_midn midn vss {cwire}
.ends
