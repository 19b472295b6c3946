| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel, typical, transistors (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors, long channel, trained codes, transistors (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared, long channel, transistors (schematic) | at least 127 | 144 |  | tt | 144 | 144 | met on the schematic |
| Eye height at the slicer input, long channel, transistors (schematic) | at least 60 | 484.25 | mV | ss_cold | 484.25 | 488.89 | met on the schematic |
| Eye width at the slicer input, long channel, transistors (schematic) | at least 0.5 | 0.832 | UI | ss_hot | 0.832 | 0.864 | met on the schematic (stretch) |
| Energy per bit, every block with clock buffers and interpolator, transistors (schematic) | at most 1.8 | 0.31024 | pJ | tt | 0.31024 | 0.31024 | met on the schematic |
| Model eye height against the transistor eye height, long channel | at most 20 | 10.422 | % | ff_hot | 2.3525 | 10.422 | met on the schematic |
| Equaliser boost at 8 GHz over DC, highest setting, chain bench (schematic) | at least 16 | 20.455 | dB | ss_hot | 20.455 | 20.547 | met on the schematic |
| Differential input return loss up to 8 GHz, termination and first stage (schematic) | at least 10 | 11.857 | dB | ss_hot | 11.857 | 14.486 | met on the schematic |
| Offset at the slicer input after trim, worst over fixed-seed draws (schematic) | at most 8 | 2.4689 | mV | ff_cold | 1.6179 | 2.4689 | met on the schematic |
| Offset at the slicer input before trim, worst over the same draws (schematic) | no limit | 64.119 | mV | tt | 57.904 | 67.155 | measured on the schematic (stretch) |
| PRBS31 bit errors, short channel, trained codes (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PRBS31 bits compared, short channel (model) | at least 1000000 | 1e+06 |  | tt | 1e+06 | 1e+06 | met on the schematic |
| Cold training time, RTL sequencer around the model (model) | at most 200 | 80.342 | us | tt | 80.234 | 80.342 | met on the schematic |
| Wake from idle to error-free data, RTL sequencer around the model (model) | at most 2 | 0.794 | us | tt | 0.786 | 0.794 | met on the schematic |
| Timing margin at an estimated BER of 1e-12, 1 ps rms random jitter and 2 mV rms input noise (model) | at least 0.2 | 0.63974 | UI | tt | 0.63974 | 0.69417 | met on the schematic (stretch) |
| Failed cases of the logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cases run by the logic's bench | at least 4 | 27 |  | tt | 27 | 27 | met |
| Routing violations of the logic's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic at its slow and fast corners, 5% derate | at least 0 |  | ps |  |  |  | not measured |
| Worst hold slack of the routed logic at its slow and fast corners, 5% derate | at least 0 |  | ps |  |  |  | not measured |
| Model eye height at the LA input, before any limiting, against the transistors' linear eye there, long channel | at most 20 | 15.021 | % | ff_cold | 1.6957 | 15.021 | met on the schematic |
| Linear eye height at the LA input (la_in_p - la_in_n) at the slicers' effective instants, worse phase, long channel, transistors (schematic) | no limit | 202.97 | mV | tt | 156.43 | 293.14 | measured on the schematic (stretch) |
| Demux load window: setup margin of the load flops after the last shift of their bank, worst word, transistors (schematic) | at least 10 | 62.7 | ps | ss_hot | 62.7 | 63.585 | met on the schematic |
| Demux load window: hold margin of the load flops before their bank's next shift, worst word, transistors (schematic) | at least 10 | 51.136 | ps | ss_hot | 51.136 | 56.727 | met on the schematic |
