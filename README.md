# hemlock-pixel

hemlock-pixel is one channel of a photodiode-array receiver for visible-light links, built as a SKY130 hard macro. A shunt-feedback transimpedance amplifier turns the photocurrent of a 0.5 pF photodiode into a voltage, and a source follower drives the next stage. The amplifier is a folded cascode whose input stage is a CMOS inverter (nfet_01v8_lvt and pfet_01v8), so the transconductances of both input devices add. A replica of that inverter biases the fold, so each fold sink carries a fixed share of the inverter current at every corner. Power-down switches with fast charging of the bias nodes let a SystemVerilog wake-up sequencer turn the channel off between bursts and on again in under 400 ns. The three analog blocks are drawn, and the channel is signed off with all three extracted.

This is the third cut, which makes the channel fit an array of channels on shared rails. A reference output, OUTR, follows the inverter's trip point, so that the next stage reads OUT - OUTR and what the supply, temperature and neighbours do to OUT is rejected five to eight times at 1 MHz. The channel's supply current ramps over tens of ns at wake, when the fast charge ends and at power-down, and the clamps engage only once the current has gone, so a neighbour on the same rails sees no step of milliamps. A neighbour bench holds two channels on the tile's rail model (0.5 ohm and 1 nH on each of VDDA and VSSA).

```
             VDDA                                                  VCCD
               |                                                     |
 PD  ---> IN --+-- tia_core (inverter, cascode, fold sinks, RF, CF,  |
               |            input capacitor, damping, follower,      |
               |            clamps) ---------------------------------+----> OUT (next stage)
               |        ^ VCAS, VSN, VSND, VSF                        |
               |        |                                             |
 IBIAS ---> tia_bias (replica inverters, mirrors, VCAS generator,    |
               |         reference follower) ------------------------+----> OUTR
               ^        ^                                             |
               | ENR, ENC         pd_switches (ramped footer enable,  |
               +-----------------  clamps, fast-charge copies)        |
                        ^ EN_A, FC                                    |
 EN, CLK, RST_N ---> wake_sequencer (SystemVerilog) -----------------+----> READY
```

## Results

Each table below is signoff's spec/table.md from `signoff run` on one configuration, run by `.ci/run` in a clean clone of commit 688c182 with an empty HOME and a copy of shared/ beside it. The verdicts were SIGNOFF PASS for all six configurations, with every planted fault caught, and the list of open items, `signoff/pending`, is empty. The whole run took about 17 minutes on 8 cores, most of it the wake bench under mismatch and the neighbour bench with the switch block extracted. Earlier CI runs of commits 33dd2db, 1b2ebe8 and f7a6c88, and a later one of 61d4471, gave the same six tables.

In `signoff/hemlock.toml` and `signoff/hemlock_crossings.toml`, tia_core, tia_bias and pd_switches are netlists extracted from their layouts (capacitance only), and only the kit's buffer cells stay schematics. signoff labels those rows "on the schematic" because of the buffer cells, although every analog block is extracted. In `signoff/hemlock_schematic.toml` every block is a schematic, and the core carries the estimated wire loads of circuits/tia_core_wire_loads.spice. Each drawn block also has a configuration of its own, with its DRC, LVS and extraction and one row on the block alone.

| Configuration | tia_core | tia_bias | pd_switches |
|---|---|---|---|
| signoff/hemlock.toml | extracted | extracted | extracted |
| signoff/hemlock_crossings.toml | extracted | extracted | extracted |
| signoff/hemlock_schematic.toml | schematic with wire loads | schematic | schematic |
| signoff/tia_core.toml | extracted | schematic | schematic |
| signoff/tia_bias.toml | | extracted, alone | |
| signoff/pd_switches.toml | | | extracted, alone |

### The channel, blocks extracted (signoff/hemlock.toml)

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C), ff_hot (1.98 V, 85 C) and the crossing ss_cold_rclow (slow transistors with low res and cap, 1.62 V, -20 C). Mismatch rows run 30 fixed-seed samples.

The model's rows come from its bench's block runs on the extracted blocks. The sequencer's rows come from Icarus and from the routed sequencer, so signoff labels them met without naming a netlist. The neighbour rows hold two channels on the rail model of section "Beside a neighbour" of the datasheet. Their excursion row reads the receiving channel's OUT - OUTR through the reference receiver, and the raw excursion and the neighbour's largest current step within 1 ns are stretch rows, both missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Midband transimpedance, photocurrent to OUT | at least 71 | 72.37 | dBohm | ss_cold_rclow | 72.37 | 75.962 | met on the schematic |
| -3 dB bandwidth with the 0.5 pF photodiode | at least 180 | 215.46 | MHz | ss_cold | 215.46 | 402.99 | met on the schematic |
| -3 dB bandwidth, stretch goal | at least 250 | 215.46 | MHz | ss_cold | 215.46 | 402.99 | missed on the schematic (stretch) |
| Loop phase margin by loop breaking, photodiode 0.1 to 0.5 pF | at least 50 | 54.074 | deg | ss_cold_rclow cpd=0.1p | 54.074 | 97.708 | met on the schematic |
| Input-referred current noise at 50 MHz, 85 C | at most 3.5 | 2.5655 | pA/rtHz | ss_cold_rclow temp=85 | 2.1347 | 2.5655 | met on the schematic |
| Input-referred current noise at 50 MHz, 85 C, stretch goal | at most 2.8 | 2.5655 | pA/rtHz | ss_cold_rclow temp=85 | 2.1347 | 2.5655 | met on the schematic (stretch) |
| Active power of the channel, from a transient | at most 3.6 | 3.5003 | mW | tt | 3.5003 | 3.5003 | met on the schematic |
| Supply current in power-down, from a transient | at most 2 | 0.53635 | uA | ff_hot | 0.53635 | 0.53635 | met on the schematic |
| Output error against its settled level when READY rises | at most 1 | 0.33298 | % | ss_hot | 0.025506 | 0.33298 | met on the schematic |
| Enable to READY | at most 400 | 295.15 | ns | tt | 295.15 | 295.15 | met on the schematic |
| Fold-source current against its settled value 1 us after a 10 us supply ramp | at most 5 | 3.5675e-05 | % | tt | 6.4913e-06 | 3.5675e-05 | met on the schematic |
| Vertical eye opening at 250 Mb/s, typical corner | at least 75 | 99.915 | % | tt | 99.915 | 99.915 | met on the schematic |
| Vertical eye opening at 250 Mb/s | at least 60 | 98.66 | % | ss_cold_rclow | 98.66 | 99.92 | met on the schematic |
| Midband transimpedance under mismatch | at least 71 | 74.65 | dBohm | tt sample 16 | 74.65 | 75.127 | met on the schematic |
| Output DC level under mismatch, one sigma, reported as is | no limit | 0.0036545 | V | tt, sigma of 30 samples | 0.0036545 | 0.0036545 | measured on the schematic (stretch) |
| Model against transistors, -3 dB bandwidth | at most 10 | 3.0441 | % | ss_hot | 1.0794 | 3.0441 | met on the schematic |
| Self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners | at least 0 | 1.2584 | ns | tt | 1.2584 | 1.2584 | met |
| Worst hold slack, slow and fast corners | at least 0 | 0.1559 | ns | tt | 0.1559 | 0.1559 | met |
| Routing and DRC violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Fold-node pole with the output node at AC ground | at least 8 | 16.554 | GHz | ff_cold | 16.554 | 16.554 | met on the schematic |
| Fold-node pole over the loop's crossover, photodiode 0.1 to 0.5 pF | at least 3 | 4.6173 |  | ss_cold_rclow cpd=0.1p | 4.6173 | 28.469 | met on the schematic |
| Loop phase margin under mismatch, photodiode 0.1 pF | at least 50 | 59.617 | deg | ss_cold cpd=0.1p sample 27 | 59.617 | 62.605 | met on the schematic |
| Loop phase margin under mismatch, photodiode 0.1 pF, slow transistors with low res and cap | at least 50 | 52.753 | deg | ss_cold_rclow cpd=0.1p sample 27 | 52.753 | 55.661 | met on the schematic |
| VO and OUT in power-down against VDDA, where the clamps hold them | at most 1000 | 9.443 | uV | ff_hot | 3.6917 | 9.443 | met on the schematic |
| Source-follower gain, output node to OUT, at 1 MHz | at least 0.75 | 0.81587 |  | ss_cold | 0.81587 | 0.8387 | met on the schematic |
| OUT back within 1% of a 10 uA swing after 200 uA for 200 ns | at most 50 | 36.322 | ns | ss_cold | 21.213 | 36.322 | met on the schematic |
| OUT at the end of the wake run against the enabled operating point of a second channel; a bias that never starts fails here | at most 1 | 0.0001 | mV | ss_cold | 0 | 0.0001 | met on the schematic |
| Output error against its settled level when FC falls | at most 5 | 1.5032 | % | ss_hot | 0.028533 | 1.5032 | met on the schematic |
| Output error at READY under mismatch, each sample against its own settled level | at most 1 | 0.18737 | % | ss_cold sample 26 | 0.0041976 | 0.18737 | met on the schematic |
| Least photocurrent amplitude for a bit-error ratio of 1e-12 at 250 Mb/s, 85 C, model, PRBS15 record | at most 0.64 | 0.61559 | uA | ss_cold_rclow temp=85 | 0.48815 | 0.61559 | met on the schematic |
| Least photocurrent amplitude for a bit-error ratio of 1e-12 at 250 Mb/s, at the corner's temperature, model | at most 0.64 | 0.62925 | uA | ss_cold_rclow | 0.42935 | 0.62925 | met on the schematic (stretch) |
| OUT - OUTR with dark current | at least -100, at most 100 | -56.484 | mV | ff_cold | -56.484 | -8.7513 | met on the schematic |
| OUT - OUTR under mismatch, one sigma, reported as is | no limit | 4.6046 | mV | tt, sigma of 30 samples | 4.6046 | 4.6046 | measured on the schematic (stretch) |
| VDDA to OUT - OUTR at 1 MHz, referred to the input | at most 20 | 11.28 | nA/mV | ff_cold | 4.5671 | 11.28 | met on the schematic |
| Input-referred current noise at 50 MHz, 85 C, on OUT - OUTR | at most 3.5 | 3.2865 | pA/rtHz | ss_cold_rclow temp=85 | 2.4174 | 3.2865 | met on the schematic |
| Receiving channel's OUT - OUTR while one neighbour is on, referred to the input | at most 0.1 | 0.054122 | uA | ff_hot | 0.00073853 | 0.054122 | met on the schematic |
| Receiving channel's OUT - OUTR during a neighbour's wake, FC fall and power-down, through the reference receiver, referred to the input | at most 0.3 | 0.12699 | uA | ff_hot | 0.010271 | 0.12699 | met on the schematic |
| The same excursion without the receiver's low pass | at most 0.3 | 0.60377 | uA | ff_hot | 0.012929 | 0.60377 | missed on the schematic (stretch) |
| Largest change of the switching neighbour's supply current within 1 ns | at most 0.1 | 0.36299 | mA | ff_cold | 0.053834 | 0.36299 | missed on the schematic (stretch) |

### Fast transistors with high res and cap, blocks extracted (signoff/hemlock_crossings.toml)

The corners are ff_cold_rchigh (1.98 V, -20 C) and ff_hot_rchigh (1.98 V, 85 C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth with the 0.5 pF photodiode, fast transistors with high res and cap | at least 180 | 216.22 | MHz | ff_hot_rchigh | 216.22 | 247.2 | met on the schematic |
| Midband transimpedance, fast transistors with high res and cap | at least 71 | 75.554 | dBohm | ff_cold_rchigh | 75.554 | 75.977 | met on the schematic |
| Loop phase margin by loop breaking, photodiode 0.1 to 0.5 pF, fast transistors with high res and cap | at least 50 | 89.561 | deg | ff_cold_rchigh cpd=0.1p | 89.561 | 107.13 | met on the schematic |
| OUT back within 1% of a 10 uA swing after 200 uA for 200 ns, fast transistors with high res and cap | at most 50 | 35.567 | ns | ff_hot_rchigh | 32.256 | 35.567 | met on the schematic |

### Rows on the schematic (signoff/hemlock_schematic.toml)

The headroom rows read devices inside tia_core by name, which extraction renumbers, so they stay on the schematic. The loop's phase margin is also held here, because the specification asks for it on the schematic and on extracted transistors, and so are the wake rows at the crossings where the footers' ramp is slowest against the channel's current. The corners are the five above, ss_cold_rclow, ff_hot_rchigh, and fs_hot and fs_hot_rchigh (fast NMOS and slow PMOS at 1.98 V and 85 C, with typical and with high res and cap), where MP3 has the least headroom.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| MP1 source-drain voltage beyond its Vdsat, dark current | at least 0.05 | 0.093853 | V | ff_hot_rchigh | 0.093853 | 0.21494 | met on the schematic |
| MP1 source-drain voltage beyond its Vdsat, 20 uA photocurrent | at least 0.05 | 0.062911 | V | ff_hot_rchigh | 0.062911 | 0.18318 | met on the schematic |
| MP3 source-drain voltage beyond its Vdsat, dark current | at least 0.05 | 0.19312 | V | fs_hot | 0.19312 | 0.58401 | met on the schematic |
| MP3 source-drain voltage beyond its Vdsat, 20 uA photocurrent | at least 0.05 | 0.061206 | V | fs_hot_rchigh | 0.061206 | 0.4851 | met on the schematic |
| MN6 drain-source voltage beyond its Vdsat, dark current | at least 0.05 | 0.066506 | V | ss_cold | 0.066506 | 0.26062 | met on the schematic |
| Loop phase margin by loop breaking on the schematic, photodiode 0.1 to 0.5 pF | at least 50 | 53.993 | deg | ss_cold_rclow cpd=0.1p | 53.993 | 106.4 | met on the schematic |
| MP1 source-drain voltage beyond its Vdsat, 20 uA photocurrent, under mismatch | at least 0.05 | 0.054728 | V | ff_hot_rchigh sample 2 | 0.054728 | 0.078189 | met on the schematic |
| MP3 source-drain voltage beyond its Vdsat, 20 uA photocurrent, under mismatch | at least 0.05 | 0.052408 | V | fs_hot_rchigh sample 18 | 0.052408 | 0.068792 | met on the schematic |
| MN6 drain-source voltage beyond its Vdsat, dark current, under mismatch | at least 0.05 | 0.053954 | V | ss_cold sample 23 | 0.053954 | 0.078021 | met on the schematic |
| Output error against its settled level when READY rises, crossings | at most 1 | 0.08315 | % | fs_hot_rchigh | 0.058838 | 0.08315 | met on the schematic |
| Output error against its settled level when FC falls, crossings | at most 5 | 0.29492 | % | ff_hot_rchigh | 0.09413 | 0.29492 | met on the schematic |

### The drawn core (signoff/tia_core.toml)

drc (Magic's full rules and the kit's KLayout deck), lvs (netgen) and pex pass. The core takes 2,031 um2 (tia_core.area_um2; the layout script reports 61.2 by 33.2 um). The third cut gives the VO and OUT clamps their own enable pin, ENC, and cuts the core's enable track in two; the signal nets' wiring is unchanged, so the wire loads stand (design note "Third cut: the quiet wake").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain from IN to VO at 10 kHz, loop broken at FB, biased by tia_bias and pd_switches | at least 29 | 29.791 | dB | ff_hot | 29.791 | 43.529 | met |

### The drawn bias block (signoff/tia_bias.toml)

drc, lvs and pex pass. The block takes 1,398 um2 (tia_bias.area_um2; 61.24 by 22.82 um). Its row reads VCAS at tt with the block alone, within 15 mV of the schematic's 371.1 mV.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VCAS of the block alone with 10 uA into IBN, NR on VSSA and the core's diodes on VSND and VSF | at least 356, at most 386 | 371.14 | mV | tt | 371.14 | 371.14 | met |

### The drawn switch block (signoff/pd_switches.toml)

drc, lvs and pex pass. The block takes 2,501 um2 (pd_switches.area_um2; 61.24 by 40.84 um). Its row is the block's own supply current in power-down, on VDDA and IBIAS, at every corner. 50 nA is 2.5% of the channel's power-down limit, and one ordinary 1 um pull-up left across the supply would pass it at ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current of the block with EN_A and FC low, IBIAS fed from a 10 uA mirror, VDDA and IBIAS counted | at most 50 | 4.038 | nA | ff_hot | 0.068335 | 4.038 | met |

### Budgets of the third cut

The third cut aimed at these figures. They are the plan's budgets, not limits of the specification. Each figure is from the CI run above, with the three blocks extracted, unless the table names another run.

| Quantity | Budget | Third cut, blocks drawn | Met |
|---|---|---|---|
| Transimpedance, every corner and crossing, with mismatch | 72 dBohm | 72.37 dBohm (ss_cold_rclow) | yes |
| Bandwidth, 0.5 pF | 210 MHz | 215.5 MHz (ss_cold) | yes |
| Phase margin under mismatch, 0.1 pF | 52 deg | 52.75 deg (ss_cold_rclow) | yes |
| Input noise at 50 MHz, 85 C, on OUT and on OUT - OUTR | 2.8 and 3.3 pA/rtHz | 2.57 and 3.29 pA/rtHz (ss_cold_rclow) | yes |
| Active power at tt, OUTR included | 3.5 mW | 3.5003 mW | no, by 0.3 uW |
| Power-down current at ff_hot, sequencer at transistor level | 1 uA | 0.54 uA | yes |
| Supply to OUT - OUTR at 1 MHz, referred to the input | 15 nA/mV | 11.3 nA/mV (ff_cold) | yes |
| Receiving channel while one neighbour is on | 0.1 uA | 0.054 uA (ff_hot) | yes |
| Receiving channel during a neighbour's wake or power-down | 0.3 uA | 0.127 uA through the reference receiver, 0.60 uA raw (ff_hot) | in the receiver's band only |
| OUT - OUTR with dark current | within 100 mV of zero | -8.8 to -56.5 mV | yes |
| Enable to READY | 300 ns | 295 ns | yes |
| Area of the channel macro | 4,000 um2 | 5,930 um2 for the three blocks (2,031, 1,398 and 2,501), macro not assembled | no |
| Rail strap resistance across the macro | 0.1 ohm per rail | none drawn | not drawn |

The plan also asked that no step of more than about 0.1 mA within a few ns be left in the channel's supply current at ff_hot. The largest change within 1 ns is 0.27 mA at ff_hot and 0.36 mA at ff_cold, from VREP's fall as the bias footer conducts and from the line switches at FC's fall (thirteenth table of the design review). The raw excursion on the receiving channel comes from spikes shorter than 1 ns at A's EN_A edge, far above a receiver's band.

### Layout

The layout pictures are made by `make layout-png` from build/layout/. Each block is 61.24 um wide, so that the three stack into the channel macro.

| Block | Drawn (um) | Area (um2) | Estimate before drawing (um2) |
|---|---|---|---|
| tia_core | 61.24 x 33.16 | 2,031 | drawn before the estimate |
| tia_bias | 61.24 x 22.82 | 1,398 | 1,180 |
| pd_switches | 61.24 x 40.84 | 2,501 | 1,300 |
| The three | | 5,930 | 4,510 |

The estimate summed the kit generators' device boxes with a third for wiring (design note "Third cut: area plan"). It counted the poly resistors at their width, not at their 0.83 um pitch, and pd_switches holds 760 um of them for the quiet wake, so the drawn blocks take 5,930 um2 against the 4,000 um2 planned for the macro. The same note gives the way to the goal, the core redrawn with its MIMs over its devices and the switch block's long resistors replaced, neither of which is made here.

![Layout of tia_core](doc/tia_core_layout.png)

MN4D and MN4 share one common-centroid row at 0.5 um and MN6D and MN6 another at 0.25 um, each with a dummy at each end, below MN5, the clamps, MP3, MP1 in its n-well ring, MN1 and the footer. RF, CF, the input capacitor and the damping network are beside them.

![Layout of tia_bias](doc/tia_bias_layout.png)

The VCAS divider's segments stand interdigitated between two dummies on the west side. The replica and mirror PMOS form one common-centroid row at the core's finger along the north edge, where pd_switches abuts, between the MOS capacitors of VCAS and VREP. The capacitors of VSN and VSF fill the south half, under two MIMs on VSF and two for the supply decoupling, and the reference follower sits at the east edge.

![Layout of pd_switches](doc/pd_switches_layout.png)

The fast-charge copies and the VCAS copy's divider lie along the south edge, beside the footers and the ramp's capacitor. The logic's rows sit in the middle, and the resistors run across the full width at the top, with metal1 tracks over their bodies.

doc/runs/netlists_extracted.md compares the channel with the three blocks extracted against the schematic without wire loads, at ss_cold and ss_cold_rclow (`make netlists`). At ss_cold_rclow with 0.1 pF the phase margin falls from 55.99 to 54.07 deg and the bandwidth from 299 to 278 MHz, mostly through the core's wiring on the fold node (its pole falls from 2.26 to 1.76 GHz). The input noise at 85 C moves by less than 0.01 pA/rtHz, and the neighbour's figures at these corners are smaller extracted than on the schematic.

![Transimpedance at the five corners](doc/transimpedance.png)

The transimpedance plot is made by `make docs` (through `make plots`) from `signoff sim signoff/hemlock.toml ac` at the five corners, with the three blocks extracted.

## Getting started

You need the machine's tools on PATH: ngspice 45, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD and `signoff`, the project's sign-off command, with the OpenROAD flow scripts in `$FLOW_HOME` and the SKY130 kit in `$PDK_ROOT`. Python 3.11 with numpy is needed as well; scipy, pytest and matplotlib are installed from PyPI into `build/venv` by make (see `requirements.txt`).

The channel's user guide and datasheet is [doc/datasheet.md](doc/datasheet.md).

| Command | What it does |
|---|---|
| `make eye` | Builds the PRBS source, the sequencer and the drawn core, runs the eye bench at tt (`signoff sim signoff/hemlock.toml eye --corner tt`) and plots build/eye_tt.png |
| `make test` | Runs the tests of the measurement code and the model (`pytest tests`) |
| `make layout` | Draws tia_core, tia_bias and pd_switches into build/layout/ with their scripts in layout/ |
| `make layout-png` | Makes the three layout pictures in doc/ |
| `make signoff` | Runs `signoff run` on every configuration in signoff/ but the locked limits |
| `make docs` | Refreshes the committed plots, doc/eye_tt.png and doc/transimpedance.png |
| `make datasheet` | Runs the datasheet's benches and the model's long records, and refreshes doc/datasheet/ and their records in doc/runs/ |
| `scripts/flow.sh` | Takes the sequencer through the OpenROAD flow into build/flow |

`make signoff` stops at the first configuration whose last line is neither `SIGNOFF PASS` nor `SIGNOFF OPEN`. CI runs it through `.ci/run`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI prints.

![Eye at tt](doc/eye_tt.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| IN | input | Photodiode cathode. The anode is on the substrate. |
| OUT | output | Follower output to the next stage's input (100 fF in every bench), 0.22 V DC at tt (0.11 V at ss_cold, 0.42 V at ff_hot), held at VDDA in power-down |
| OUTR | output | Reference for the next stage, a follower from the replica's trip point (100 fF in every bench), 9 to 56 mV above OUT with dark current, held at VDDA in power-down |
| IBIAS | input | Reference current, 10 uA sunk by the channel, opened in power-down. Every figure of the channel holds with IBIAS fed by a current mirror from VDDA placed at the pin. A reference line of several pF charges to VDDA in power-down and leaves OUT more than 1% off its settled level at READY at the slow corners. The headroom budget holds with IBIAS within about 2% |
| EN | input | Asynchronous enable, VCCD domain |
| CLK | input | 100 MHz clock, VCCD domain, stopped while EN is low |
| RST_N | input | Asynchronous reset of the sequencer, active low |
| READY | output | High once OUT has settled, 295 ns after EN |
| VDDA, VSSA | supply | Analog supply and ground, 1.62 to 1.98 V |
| VCCD, VSSD | supply | Sequencer supply and ground, equal to VDDA at each corner |

The analog top, `circuits/hemlock_pixel.spice`, takes the sequencer's outputs EN_A_D and FC_D and buffers them with sky130_fd_sc_hd__buf_2 cells on VCCD. The sequencer itself runs in the benches through ngspice's d_cosim with Icarus (`circuits/wake_sequencer.spice`), except in the powerdown bench, which runs it on the kit's sky130_fd_sc_hd cells on VCCD so that their leakage is counted: `make build` synthesises it with Yosys into build/wake_sequencer_cells.spice (`scripts/sequencer_cells.py`). In power-down, VO, IN and OUT are held at VDDA by two clamps in tia_core.

## Files

| Path | Contents |
|---|---|
| circuits/tia_core.spice | Input inverter, footer, cascode, fold sinks and their diode, sink gate filter, RF, CF, input capacitor, output-node damping, follower with its sink and the sink's diode, power-down clamps on their own enable |
| circuits/tia_core_wire_loads.spice | Estimated wire loads of the core, for the schematic sign-off only |
| circuits/tia_bias.spice | Replica inverters, fold and follower mirrors, VCAS divider and its fold-tracking sink, IBIAS diode, reference follower, bias-line and supply decoupling |
| circuits/pd_switches.spice | Ramped footer enable, clamp enable, footers, clamps, IBIAS series switch, IBIAS/5 source into VCAS, fast-charge copies with their ramp-down |
| circuits/hemlock_pixel.spice | Analog top, included by the benches |
| layout/tia_core.tcl, layout/tia_bias.tcl, layout/pd_switches.tcl | Magic scripts that draw each block from the kit's device generators |
| layout/draw.tcl | Drawing procedures that the three scripts share |
| layout/area_estimate.tcl | The area estimate from the generators' device boxes |
| rtl/wake_sequencer.sv | Wake-up sequencer (N1 = 20, N2 = 7) |
| flow/ | OpenROAD flow settings, constraints and timing script of the sequencer |
| benches/ | ngspice decks, one for each bench of the configurations in signoff/, and the sequencer's testbench and reset test |
| hemlock/model.py, hemlock/model_bench.py | The channel's model of transfer, noise and bit errors, and its bench |
| hemlock/ | Measurement code: raw files, eye opening, responses, PRBS source, neighbour figures, plots |
| scripts/ | The sequencer's bench and flow scripts, its synthesis onto the kit's cells for the powerdown bench, recorded runs outside CI, datasheet tables and the layout picture |
| signoff/ | Sign-off configurations, the locked limits and the open items |
| tests/ | Tests of the measurement code, their cases, and the planted faults |
| doc/ | Datasheet, design review, design notes, recorded runs and plots |

## Verification

Every row of the specification is in `signoff/hemlock.limits.toml`, which `signoff/hemlock.toml` includes. The other configurations hold what that one cannot:

| Configuration | Kind | Judges |
|---|---|---|
| signoff/hemlock.toml | models | Every locked row and the own rows of the channel, OUTR's and the neighbour's among them, with the three blocks extracted, at the five corners and ss_cold_rclow |
| signoff/hemlock_crossings.toml | models | Bandwidth, transimpedance, phase margin and overload recovery with fast transistors and high res and cap, blocks extracted |
| signoff/hemlock_schematic.toml | models | Headroom of MP1, MP3 and MN6, and the phase margin, on the schematic with estimated wire loads |
| signoff/tia_core.toml | analog | DRC, LVS and extraction of the drawn core, and its open-loop gain |
| signoff/tia_bias.toml | analog | DRC, LVS and extraction of the drawn bias block, and VCAS at tt with the block alone |
| signoff/pd_switches.toml | analog | DRC, LVS and extraction of the drawn switch block, and its power-down leakage alone |

| Bench | Analysis | Prints |
|---|---|---|
| ac | AC from photocurrent to OUT, and the operating point | zt_dbohm, bw_mhz, vout_v, follower_gain, out_outr_mv |
| loop | Tian's loop break between the output node and RF | pm_deg, fold_pole_ghz, fold_ratio |
| headroom | Operating points with 1 nA and 20 uA (IBIAS as the parameter iref) | MP1, MP3 and MN6 margins beyond Vdsat |
| noise | .noise at 50 MHz on OUT and on OUT - OUTR | in_pa, in_diff_pa |
| psrr | AC from VDDA to OUT and to OUT - OUTR, referred to the input | psrr_1mhz_ua_v, psrr_diff_1mhz_na_mv and the same at 10, 100 and 500 MHz |
| power | Transient, enabled | active_mw |
| powerdown | Transient, woken and powered down by the sequencer on the kit's cells | idd_ua, off_level_uv |
| wake | Transient with the sequencer | ready_ns, settle_error_pct, fc_error_pct, final_offset_mv |
| startup | 10 us supply ramp, fold-sink diode current at the VSND pin | ifold_error_pct against the enabled operating point |
| eye | PRBS7 at 250 Mb/s, then `python3 -m hemlock.eye` | eye_height_pct |
| openloop | The core's gain from IN to VO, loop broken at FB | gain_db |
| bias_alone | tia_bias alone with 10 uA into IBN and the core's diodes on VSND and VSF | vcas_mv |
| alone | pd_switches alone with EN_A and FC low, IBIAS from a mirror | idd_na |
| charge | Transient without the sequencer | bias-line errors at FC fall (design bench, no row) |
| neighbour | Transient of two channels on the rail model, A woken and powered down by its sequencer, B enabled and dark; then `python3 -m hemlock.neighbour` | shift_ua, excursion_raw_ua, and through the reference receiver band_excursion_ua; A's step_ma, peak_ma and change_1ns_ma |
| overload | Transient, 10 uA pulse, then 200 uA for 200 ns | recovery_ns into 1% of the 10 uA swing |
| model | `python3 -m hemlock.model_bench`: block runs, the model, and the closed-loop AC as reference | bw_error_pct, sensitivity_ua, and the model's transimpedance, bandwidth and noise |
| sequencer | `scripts/sequencer.sh`: the sequencer's testbench and reset test in Icarus | failures, unknown_outputs |
| flow | `scripts/flow.sh`: the sequencer through the OpenROAD flow, timed at its slow and fast Liberty corners | setup_slack_ns, hold_slack_ns, route_violations, power_100mhz_uw |

The model (hemlock/model.py) takes its parameters from block runs that its bench makes at the same corner with the blocks extracted: the amplifier with the loop broken at FB, the feedback network, the input node and three open-loop .noise runs. It is compared with the closed-loop AC of the whole channel on the -3 dB bandwidth (row model_bandwidth). Its sensitivity comes from a PRBS15 record at 250 Mb/s through a reference receiver (a fourth-order Bessel-Thomson low pass at 0.75 times the bit rate), with the output noise taken as Gaussian; the error ratio is the mean over the record's bits of the tail beyond each bit's distance to the threshold. The own row sensitivity holds it at 85 C against 0.64 uA, the figure of a channel at the specification's transimpedance, bandwidth and noise limits (doc/runs/model_records.md). The same bound at each corner's own temperature is a stretch row, missed at ss_cold_rclow and -20 C.

Four faults are planted, each a patch that signoff applies to a copy of the project:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/rf_half_length.patch | RF netlisted and drawn at half its length | transimpedance |
| tests/faults/cf_decimal_slip.patch | CF netlisted 48 um wide instead of 4.8 um, drawn at the MIM generator's largest width, 30 um | sensitivity, a figure of the model |
| tests/faults/layout_missing_vdda_via.patch | A via from MP1's sources to the ring left out of the layout | lvs (signoff/tia_core.toml) |
| tests/faults/sync_not_cleared.patch | The synchroniser left out of the sequencer's asynchronous clear | sequencer_bench |

The raw files are read by the project's own reader, hemlock/rawfile.py. spicelib's RawRead (PyPI, 1.6.4) was tried through a wrapper on the reader's own test cases (tests/test_rawfile.py). It reads several plots in one file and refuses a binary block that is cut short, but it accepted a binary block with bytes beyond its header's count, an ascii file that holds more points than its header gives, an unknown flag and a misnumbered variable, and it returns no plot at all for a file cut inside its header. The project needs a file that does not match its header to fail, so the own reader stays, and spicelib is not installed.

Runs kept outside CI are make targets whose output is committed in doc/runs/:

| Command | Record |
|---|---|
| `make crossings` | The shortest benches at ten crossings of the ranges (scripts/crossings.toml and scripts/crossings_schematic.toml), doc/runs/crossings.md |
| `make netlists` | Loop, ac, noise and the neighbour at ss_cold and ss_cold_rclow on the schematic and with the three blocks extracted, doc/runs/netlists_extracted.md |
| `make area-estimate` | The blocks' device areas from the kit generators, doc/runs/area_estimate.md |
| `make mismatch-ff-cold` | 30 mismatch samples of the ac bench at ff_cold, doc/runs/ac_ff_cold_mismatch.md |
| `make cpu-times` | CPU time of one run of each bench at tt, doc/runs/cpu_times.md |
| `make datasheet` | The datasheet's benches (scripts/datasheet.toml: linear range to 20 uA, noise density and the MOS capacitors' density, with the sign-off's supply rejection, overload and neighbour benches) and the plots in doc/datasheet/, doc/runs/datasheet_*.md |
| `make model-records` | The model at every corner and at 85 C, with PRBS20 and finer PRBS15 records and the error-ratio plot, doc/runs/model_records.md |
