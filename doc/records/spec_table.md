| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel, typical, transistors (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors, long channel, trained codes, transistors (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared, long channel, transistors (schematic) | at least 127 | 144 |  | tt | 144 | 144 | met on the schematic |
| Eye height at the slicer input, long channel, transistors (schematic) | at least 60 | 483.2 | mV | ss_hot | 483.2 | 503.2 | met on the schematic |
| Eye width at the slicer input, long channel, transistors (schematic) | at least 0.5 | 0.824 | UI | ss_hot | 0.824 | 0.92 | met on the schematic (stretch) |
| Energy per bit, every block with clock buffers and interpolator, transistors (schematic) | at most 1.8 | 0.31108 | pJ | tt | 0.31108 | 0.31108 | met on the schematic |
| Model eye height against the transistor eye height, long channel | at most 20 | 11.739 | % | ff_hot | 3.1442 | 11.739 | met on the schematic |
| Equaliser boost at 8 GHz over DC, highest setting, chain bench (schematic) | at least 16 | 20.455 | dB | ss_hot | 20.455 | 20.547 | met on the schematic |
| Differential input return loss up to 8 GHz, termination and first stage (schematic) | at least 10 | 11.857 | dB | ss_hot | 11.857 | 14.486 | met on the schematic |
| Offset at the slicer input after trim, worst over fixed-seed draws (schematic) | at most 8 | 2.4689 | mV | ff_cold | 1.6179 | 2.4689 | met on the schematic |
| Offset at the slicer input before trim, worst over the same draws (schematic) | no limit | 64.119 | mV | tt | 57.904 | 67.155 | measured on the schematic (stretch) |
| PRBS31 bit errors, short channel, trained codes (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PRBS31 bits compared, short channel (model) | at least 1000000 | 1e+06 |  | tt | 1e+06 | 1e+06 | met on the schematic |
| Cold training time, RTL sequencer around the model (model) | at most 200 | 80.338 | us | ss_hot | 80.23 | 80.338 | met on the schematic |
| Wake from idle to error-free data, RTL sequencer around the model (model) | at most 2 | 0.794 | us | ss_hot | 0.786 | 0.794 | met on the schematic |
| Timing margin at an estimated BER of 1e-12, 1 ps rms random jitter and 2 mV rms input noise (model) | at least 0.2 | 0.64585 | UI | ss_hot | 0.64585 | 0.68527 | met on the schematic (stretch) |
| Failed cases of the logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cases run by the logic's bench | at least 4 | 27 |  | tt | 27 | 27 | met |
| Routing violations of the logic's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at its slow and fast corners, 5% derate | at least 0 | 68.173 | ps | tt | 68.173 | 68.173 | met |
| Worst hold slack of the routed logic at its slow and fast corners, 5% derate | at least 0 | 24.103 | ps | tt | 24.103 | 24.103 | met |
| Model eye height at the LA input, before any limiting, against the transistors' linear eye there, long channel | at most 20 | 8.9649 | % | ss_cold | 0.99702 | 8.9649 | met on the schematic |
| Linear eye height at the LA input (la_in_p - la_in_n) at the slicers' effective instants, worse phase, long channel, transistors (schematic) | no limit | 235.43 | mV | tt | 182.49 | 254.11 | measured on the schematic (stretch) |
| Demux load window: setup margin of the load flops after the last shift of their bank, worst word, transistors (schematic) | at least 10 | 62.923 | ps | tt | 62.923 | 64.195 | met on the schematic |
| Demux load window: hold margin of the load flops before their bank's next shift, worst word, transistors (schematic) | at least 10 | 50.09 | ps | ss_hot | 50.09 | 55.301 | met on the schematic |
