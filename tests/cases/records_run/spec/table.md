| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ring capture error after reconstruction, range 1, typical | at most 10 | 3.4127 | mV rms | tt | 3.4127 | 3.4127 | met on the schematic |
| ring capture error after reconstruction, range 1, referred to the probed rail | at most 10 | 3.5947 | mV rms | ss_cold | 2.9973 | 3.5947 | met on the schematic |
| ring capture error after reconstruction, range 2 (1.5% of full scale) | at most 7.5 | 8.3148 | mV rms | ss_cold | 6.7881 | 8.3148 | missed on the schematic (stretch) |
| worst channel offset from the array mean after CDS, quiet input, range 1, referred to the probed rail | at most 5 | 3.6245 | mV | tt sample 3 | 2.2277 | 3.6245 | met on the schematic |
| worst channel offset after CDS, stretch goal | at most 2 | 3.6245 | mV | tt sample 3 | 2.2277 | 3.6245 | missed on the schematic (stretch) |
| channel-to-channel gain spread, (max - min) / mean over the 16 channels, with mismatch | at most 1.5 | 1.9287 | % | tt sample 2 | 1.0354 | 1.9287 | missed on the schematic |
| change of the last cell's held full-scale value from the start of the readout to its own read, referred to the probed rail | at most 5 | 0.48834 | mV | ff_hot | 0.48834 | 0.48834 | met on the schematic |
| 16 times the mean interval between hold edges, 8 ns within 20% | at least 6.4, at most 9.6 | 6.6759 | ns | ff_hot | 6.6759 | 9.1654 | met on the schematic |
| strobe window with IBIAS at the lowest value that the model accepts | at least 6.4, at most 9.6 | 9.4022 | ns | ss_cold | 7.4623 | 9.4022 | met on the schematic |
| strobe window with IBIAS at the highest value that the model accepts | at least 6.4, at most 9.6 | 6.5311 | ns | ff_hot | 6.5311 | 8.9421 | met on the schematic |
| range 1 test ring at the hold instants of the lowest accepted IBIAS against those of 10 uA | at most 10 | 6.2103 | mV rms | ff_hot | 4.9906 | 6.2103 | met on the schematic |
| range 1 test ring at the hold instants of the highest accepted IBIAS against those of 10 uA | at most 10 | 5.9031 | mV rms | ff_hot | 4.6217 | 5.9031 | met on the schematic |
| average analog supply current over one capture and readout | at most 1 | 0.7659 | mA | tt | 0.7659 | 0.7659 | met on the schematic |
| CDS amplifier phase margin, worst of the clamped and amplifying phases, with the clamp switch, the column bus and the 2 pF load | at least 60 | 68.333 | deg | ff_hot | 68.333 | 87.658 | met on the schematic |
| real-number model against transistors on the 16 captured ring samples, referred to the probed rail | at most 3 |  | mV rms |  |  |  | not measured |
| self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| timing derate read back from the timer | at least 5 |  | % |  |  |  | not measured |
| detailed-route violations | at most 0 |  |  |  |  |  | not measured |
