# Clock switch bench cases

Inputs of tests/test_clock_switch.py, the tests of glint_celem.benches.clock_switch. No generator wrote them.

| file | what it holds |
|---|---|
| ideal_mux.spice | made-up multiplexers that hand X from one clock to the other the moment S crosses half of VDD, with S or both clocks delayed by 20 ps, one that adds a runt of 30% of VDD from the low rail and 20% from the high rail at each S edge, one whose X sticks low, one whose X stays on A0 and one whose X takes the clock that S does not select |
| sequential_mux.spice | made-up sequential multiplexers with an enable flip-flop on each clock's falling edge, whose enables reach X 0.1 ns or 0.6 ns after the edge, and the first of them under the name CKMUX2_X1 for the sign-off mode |
| header.spice | a made-up signoff header with the temperature and the supply, for the made-up cells, which need no device models |
| waveform.txt | a wrdata file of two outputs over four samples |
| waveform_garbled.txt | the same with a value that is no number |
| waveform_nan.txt | the same with a value of nan |
| waveform_short_row.txt | the same with a row that lacks a value |
| waveform_time_back.txt | the same with a time that goes back |
| waveform_other_header.txt | the same with a header that names another output |
| results_four_samples.txt | a results file that counts four samples |
