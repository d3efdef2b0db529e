# Clock switch bench cases

Inputs of tests/test_clock_switch.py, the tests of glint_celem.benches.clock_switch. No generator wrote them.

| file | what it holds |
|---|---|
| ideal_mux.spice | made-up multiplexers that hand X from one clock to the other the moment S crosses half of VDD, with S or both clocks delayed by 20 ps, one that adds a runt of 30% of VDD from the low rail and 20% from the high rail at each S edge, and one whose X sticks low |
| waveform.txt | a wrdata file of two outputs over four samples |
| waveform_garbled.txt | the same with a value that is no number |
| waveform_nan.txt | the same with a value of nan |
| waveform_short_row.txt | the same with a row that lacks a value |
| waveform_time_back.txt | the same with a time that goes back |
| waveform_other_header.txt | the same with a header that names another output |
| results_four_samples.txt | a results file that counts four samples |
