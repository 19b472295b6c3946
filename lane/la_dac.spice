* la_dac: one limiting amplifier with its offset DAC on stage 1's side pair
.subckt la_dac inp inn outp outn sign d0 d1 d2 d3 d4 d5 pd ib_la ib_dac vdd vss
xamp inp inn outp outn dacp dacn pd ib_la vdd vss la
xdac dacp dacn sign d0 d1 d2 d3 d4 d5 pd ib_dac vdd vss offset_dac
cwire_dacp dacp vss {cwire}
cwire_dacn dacn vss {cwire}
.ends
