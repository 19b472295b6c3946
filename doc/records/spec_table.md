| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel, typical, transistors (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors, long channel, trained codes, transistors (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared, long channel, transistors (schematic) | at least 127 | 136 |  | ff_cold | 136 | 144 | met on the schematic |
| Eye height at the slicer input, long channel, transistors (schematic) | at least 60 | 456.61 | mV | ss_cold | 456.61 | 533.59 | met on the schematic |
| Eye width at the slicer input, long channel, transistors (schematic) | at least 0.5 | 0.8 | UI | ss_cold | 0.8 | 0.904 | met on the schematic (stretch) |
| Energy per bit, every block with clock buffers and interpolator, transistors (schematic) | at most 1.8 | 0.31588 | pJ | tt | 0.31588 | 0.31588 | met on the schematic |
| Model eye height against the transistor eye height, long channel | at most 20 | 13.544 | % | ff_hot | 5.3861 | 13.544 | met on the schematic |
| Equaliser boost at 8 GHz over DC, highest setting, chain bench (schematic) | at least 16 | 20.446 | dB | ss_hot | 20.446 | 20.543 | met on the schematic |
| Differential input return loss up to 8 GHz, termination and first stage (schematic) | at least 10 | 11.857 | dB | ss_hot | 11.857 | 14.486 | met on the schematic |
| Offset at the slicer input after trim, worst over fixed-seed draws (schematic) | at most 8 | 2.9637 | mV | ff_cold | 1.6179 | 2.9637 | met on the schematic |
| Offset at the slicer input before trim, worst over the same draws (schematic) | no limit | 63.533 | mV | tt | 57.318 | 66.569 | measured on the schematic (stretch) |
| PRBS31 bit errors, short channel, trained codes (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PRBS31 bits compared, short channel (model) | at least 1000000 | 1e+06 |  | tt | 1e+06 | 1e+06 | met on the schematic |
| Cold training time, RTL sequencer around the model (model) | at most 200 | 80.334 | us | ff_hot | 80.222 | 80.334 | met on the schematic |
| Wake from idle to error-free data, RTL sequencer around the model (model) | at most 2 | 0.794 | us | tt | 0.778 | 0.794 | met on the schematic |
| Timing margin at an estimated BER of 1e-12, 1 ps rms random jitter and 2 mV rms input noise (model) | at least 0.2 | 0.41825 | UI | ss_cold | 0.41825 | 0.54861 | met on the schematic (stretch) |
| Failed cases of the logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cases run by the logic's bench | at least 4 | 27 |  | tt | 27 | 27 | met |
| Routing violations of the logic's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at its slow and fast corners, 5% derate | at least 0 | 56.988 | ps | tt | 56.988 | 56.988 | met |
| Worst hold slack of the routed logic at its slow and fast corners, 5% derate | at least 0 | 23.685 | ps | tt | 23.685 | 23.685 | met |
| Model eye height at the LA input, before any limiting, against the transistors' linear eye there, long channel | at most 20 | 14.417 | % | ff_cold | 3.2819 | 14.417 | met on the schematic |
| Linear eye height at the LA input (la_in_p - la_in_n) at the slicers' effective instants, worse phase, long channel, transistors (schematic) | no limit | 247.74 | mV | tt | 142.73 | 273.76 | measured on the schematic (stretch) |
| Demux load window: setup margin of the load flops after the last shift of their bank, worst word, transistors (schematic) | at least 10 | 60.383 | ps | ff_cold | 60.383 | 62.405 | met on the schematic |
| Demux load window: hold margin of the load flops before their bank's next shift, worst word, transistors (schematic) | at least 10 | 52.246 | ps | ss_hot | 52.246 | 54.758 | met on the schematic |
| clk0, clk180 and rx_clk1g edges lost or added over one-code phase steps across a quadrant boundary and within the quadrant, up and down, each corner at its own boundary and register clock delay, transistors (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Worst clk0, clk180 or rx_clk1g period through a phase step, beyond the span from its nominal to the step's own phase move (4 ps is 2 codes), transistors (schematic) | at most 4 | 1.1822 | ps | ss_cold | 0.65633 | 1.1822 | met on the schematic |
| Lowest voltage of any interpolator unit's tail through the phase steps, with each line and its complement skewed both ways, transistors (schematic) | at least 0.1 | 0.17232 | V | ss_cold | 0.17232 | 0.30586 | met on the schematic |
| Worst distance of clk180's rising edge from 62.5 ps after clk0's, the clock path at rest over 8 fixed seeds of 10 mV sigma threshold draws on every transistor, transistors (schematic) | at most 5 | 4.2636 | ps | ff_cold | 1.1014 | 4.2636 | met on the schematic |
| Utilisation of the logic's floorplan after tap cells, from the stock flow's power grid log | at most 50 | 32 | % | tt | 32 | 32 | met |
| Signal pins of the floorplan with no shape on the die boundary | at most 0 | 0 |  | tt | 0 | 0 | met |
| Signal pins of the floorplan with a shape that overlaps or abuts a VDD or VSS shape on its own layer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Pins of the pin script with no shape on the layer it gives within one track of the location it gives | at most 0 | 0 |  | tt | 0 | 0 | met |
