# CKG_X1 clock gate run

This directory holds `clock_gate.sp`, an ngspice deck that drives the extracted netlist of CKG_X1 at the tt corner. The deck answers three questions. Does GCLK follow CLK while GATE is high? Does GCLK stay low while GATE is low? Does a change of GATE while CLK is high stay away from GCLK until CLK falls?

## Design

CKG_X1 holds GATE in a latch that is transparent while CLK is low and ANDs the latch output Q with CLK, so GCLK = CLK & Q. An inverter makes CLKB from CLK, and a second one makes CLKBB from CLKB. A clocked inverter on CLKB and CLKBB drives GATE into the storage node S while CLK is low. A forward inverter makes Q from S, and a clocked feedback inverter drives S from Q while CLK is high. A NAND2 of CLK and Q makes GCLKB, and the output inverter drives GCLK. While CLK is high the latch holds, so GATE cannot reach GCLK until CLK falls.

| Port | Direction | Meaning |
|------|-----------|---------|
| CLK | input | clock |
| GATE | input | enable, sampled while CLK is low |
| GCLK | output | gated clock |
| VDD, VSS | supply | 1.2 V and ground |

All devices are `sg13_lv_nmos` or `sg13_lv_pmos` with L = 0.13 um. `cdl/CKG_X1.cdl` gives the schematic.

| Devices | NMOS width | PMOS width |
|---------|------------|------------|
| output inverter, two fingers | 2 x 0.68 um | 2 x 0.96 um |
| NAND2 | 0.74 um, in series | 0.96 um on CLK, 0.30 um on Q |
| forward inverter | 0.60 um | 0.96 um |
| clocked input inverter | 0.96 um | 1.24 um |
| clocked feedback inverter | 0.30 um | 0.30 um |
| CLK inverter | 0.60 um | 0.30 um |
| CLKB inverter | 0.50 um | 0.60 um |

GCLK carries a 5 fF load. The corner is tt at 25 C.

## Stimulus

CLK starts low, rises at 1 ns and repeats every 2 ns with 50 ps edges, so it is high from 1 to 2 ns, from 3 to 4 ns and so on. GATE edges take 50 ps, and the times below are edge starts.

| Time | GATE | CLK phase | Expected GCLK |
|------|------|-----------|---------------|
| 0 ns | high | low | pulses at 1 and 3 ns |
| 4.5 ns | falls | low | no pulse at 5 and 7 ns |
| 7.5 ns | rises | high | stays low until the CLK rise at 9 ns |
| 11.5 ns | falls | high | stays high until CLK falls at 12 ns, no pulse at 13 ns |
| 15 ns | | | end of run |

## Running the deck

The deck includes `../extracted/CKG_X1.spice` and reads the models through the kit's `.spiceinit`, so you run it from a folder beside `build/extracted`. Start from the repository root with `PDK_ROOT` set to the directory that holds the `ihp-sg13g2` kit.

```sh
signoff extract signoff/glint_celem.toml CKG_X1
mkdir -p build/ckg
cp tests/cases/ckg/clock_gate.sp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" build/ckg/
cd build/ckg
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b clock_gate.sp
```

The deck sets `num_threads` to 1 with `pre_set`. A run takes about five seconds.

## Results

Delays run from the 50% crossing of CLK to the 50% crossing of GCLK.

| Measurement | Value |
|-------------|-------|
| CLK rise to GCLK rise, first pulse | 88 ps |
| CLK fall to GCLK fall, first pulse | 73 ps |
| CLK fall at 12 ns to GCLK fall, after GATE fell at 11.5 ns | 73 ps |
| GCLK at the end of the pulses at 1.9, 3.9 and 9.9 ns | 1.200 V |
| highest GCLK from 4.5 to 8.95 ns | 3.1 mV |
| lowest GCLK from 11.5 to 11.95 ns | 1.200 V |
| highest GCLK from 12.5 to 15 ns | 3.1 mV |
| highest Q from 7.5 to 7.95 ns, GATE rising while CLK is high | 8.5 mV |
| Q at 8.9 ns, after CLK falls | 1.200 V |
| lowest Q from 11.5 to 11.95 ns, GATE falling while CLK is high | 1.189 V |
| Q at 12.9 ns, after CLK falls | 0.000 V |

GCLK follows CLK with 73 to 88 ps of delay while GATE is high, and stays within 4 mV of ground while GATE is low. Both GATE edges that arrive while CLK is high leave Q within 12 mV of its held level. The rise reaches GCLK only with the next CLK rise at 9 ns. After the fall, the pulse that was running ends with the CLK fall at 12 ns and no later pulse follows. Both 3.1 mV peaks come 31 ps after the 50% crossing of a CLK fall, at 8.06 and 14.06 ns.
