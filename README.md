# hemlock-pixel

hemlock-pixel is one channel of a photodiode-array receiver for visible-light links, built as a SKY130 hard macro. A shunt-feedback transimpedance amplifier turns the photocurrent of a 0.5 pF photodiode into a voltage, and a source follower drives the next stage. The amplifier is a folded cascode whose input stage is a CMOS inverter (nfet_01v8_lvt and pfet_01v8), so the transconductances of both input devices add. A replica of that inverter biases the fold, so each fold sink carries a fixed share of the inverter current at every corner. Power-down switches with fast charging of the bias nodes let a SystemVerilog wake-up sequencer turn the channel off between bursts and on again in under 400 ns.

```
             VDDA                                                  VCCD
               |                                                     |
 PD  ---> IN --+-- tia_core (inverter, cascode, fold sinks, RF, CF,  |
               |            source follower) ------------------------+----> OUT (next stage)
               |        ^ VREP, VCAS, VSN                             |
               |        |                                             |
 IBIAS ---> tia_bias (replica inverter, cascode-level divider)        |
               ^        ^                                             |
               | EN_A   | FC          pd_switches (footers, clamps,   |
               +--------+------------  fast-charge copies)            |
                        ^                                             |
 EN, CLK, RST_N ---> wake_sequencer (SystemVerilog) -----------------+----> READY
```

## Results

The table is signoff's spec/table.md from `signoff run signoff/hemlock.toml`, run by `.ci/run` in a clean clone of commit 7e4f929 with an empty HOME (verdict SIGNOFF OPEN). Every figure is from the schematic with estimated wire loads. No row is on extracted transistors yet, because the core is not drawn, and the rows left unmeasured are on the list of open items.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Midband transimpedance, photocurrent to OUT | at least 71 | 72.595 | dBohm | ff_cold | 72.595 | 75.385 | met on the schematic |
| -3 dB bandwidth with the 0.5 pF photodiode | at least 180 | 256.65 | MHz | ss_cold | 256.65 | 385.34 | met on the schematic |
| -3 dB bandwidth, stretch goal | at least 250 | 256.65 | MHz | ss_cold | 256.65 | 385.34 | met on the schematic (stretch) |
| Loop phase margin by loop breaking, photodiode 0.1 to 0.5 pF | at least 50 | 54.594 | deg | ss_cold cpd=0.1p | 54.594 | 109.23 | met on the schematic |
| Input-referred current noise at 50 MHz, 85 C | at most 3.5 | 2.7081 | pA/rtHz | ff_cold temp=85 | 2.513 | 2.7081 | met on the schematic |
| Input-referred current noise at 50 MHz, 85 C, stretch goal | at most 2.8 | 2.7081 | pA/rtHz | ff_cold temp=85 | 2.513 | 2.7081 | met on the schematic (stretch) |
| Active power of the channel, from a transient | at most 3.6 | 2.9581 | mW | tt | 2.9581 | 2.9581 | met on the schematic |
| Supply current in power-down, from a transient | at most 2 | 0.20782 | uA | ff_hot | 0.20782 | 0.20782 | met on the schematic |
| Output error against its settled level when READY rises | at most 1 | 0 | % | tt | 0 | 0 | met on the schematic |
| Enable to READY | at most 400 | 295.15 | ns | tt | 295.15 | 295.15 | met on the schematic |
| Fold-source current against its settled value 1 us after a 10 us supply ramp | at most 5 | 1.7216e-05 | % | ss_hot | 3.0037e-07 | 1.7216e-05 | met on the schematic |
| Vertical eye opening at 250 Mb/s, typical corner | at least 75 | 99.946 | % | tt | 99.946 | 99.946 | met on the schematic |
| Vertical eye opening at 250 Mb/s | at least 60 | 99.152 | % | ss_cold | 99.152 | 99.946 | met on the schematic |
| Midband transimpedance under mismatch | at least 71 | 73.942 | dBohm | tt sample 24 | 73.942 | 74.68 | met on the schematic |
| Output DC level under mismatch, one sigma, reported as is | no limit | 0.0032929 | V | tt, sigma of 30 samples | 0.0032929 | 0.0032929 | measured on the schematic (stretch) |
| Model against transistors, -3 dB bandwidth | at most 10 |  | % |  |  |  | not measured |
| Self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| MP1 source-drain voltage beyond its Vdsat, dark current | at least 0.05 | 0.10246 | V | ff_hot | 0.10246 | 0.26507 | met on the schematic |
| MP1 source-drain voltage beyond its Vdsat, 20 uA photocurrent | at least 0.05 | 0.079197 | V | ff_hot | 0.079197 | 0.22622 | met on the schematic |
| MP3 source-drain voltage beyond its Vdsat, dark current | at least 0.05 | 0.23121 | V | ff_hot | 0.23121 | 0.52128 | met on the schematic |
| MP3 source-drain voltage beyond its Vdsat, 20 uA photocurrent | at least 0.05 | 0.14159 | V | ff_hot | 0.14159 | 0.40958 | met on the schematic |
| Fold-node pole with the output node at AC ground | at least 8 | 22.489 | GHz | ff_cold | 22.489 | 22.489 | met on the schematic |
| Source-follower gain, output node to OUT, at 1 MHz | at least 0.75 | 0.81376 |  | ss_hot | 0.81376 | 0.84149 | met on the schematic |
| OUT at the end of the wake run against the enabled operating point of a second channel; a bias that never starts fails here | at most 1 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Output error at READY under mismatch, each sample against its own settled level | at most 1 | 1.0349e-05 | % | ss_cold sample 1 | 0 | 1.0349e-05 | met on the schematic |

![Transimpedance at the five corners](doc/transimpedance.png)

The transimpedance plot is made by `make docs` (through `make plots`) from `signoff sim signoff/hemlock.toml ac` at the five corners, on the schematic.

## Getting started

You need the machine's tools on PATH: ngspice 45, Icarus Verilog, and `signoff`, the project's sign-off command. Python 3.11 with numpy is needed as well; scipy, pytest and matplotlib are installed from PyPI into `build/venv` by make (see `requirements.txt`).

Two commands do all the set-up they need:

| Command | What it does |
|---|---|
| `make eye` | Builds the PRBS source and the sequencer, runs the eye bench at tt (`signoff sim signoff/hemlock.toml eye --corner tt`) and plots build/eye_tt.png |
| `make test` | Runs the tests of the measurement code (`pytest tests`) |

`make docs` refreshes the committed plots, doc/eye_tt.png and doc/transimpedance.png, and each plot's title names the run that made it.

`make signoff` runs the whole sign-off, `signoff run` on every configuration in signoff/ but the locked limits, and stops at the first one whose last line is neither `SIGNOFF PASS` nor `SIGNOFF OPEN`. CI runs it through `.ci/run`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI prints.

![Eye at tt](doc/eye_tt.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| IN | input | Photodiode cathode. The anode is on the substrate. |
| OUT | output | Follower output, 0.18 V DC at tt (0.11 V at ss_cold, 0.31 V at ff_hot), to the next stage's input (100 fF in every bench) |
| IBIAS | input | Reference current, 10 uA sunk by the channel, opened in power-down |
| EN | input | Asynchronous enable, VCCD domain |
| CLK | input | 100 MHz clock, VCCD domain, stopped while EN is low |
| RST_N | input | Asynchronous reset of the sequencer, active low |
| READY | output | High once OUT has settled, 295 ns after EN |
| VDDA, VSSA | supply | Analog supply and ground, 1.62 to 1.98 V |
| VCCD, VSSD | supply | Sequencer supply and ground, equal to VDDA at each corner |

The analog top, `circuits/hemlock_pixel.spice`, takes the sequencer's outputs EN_A_D and FC_D and buffers them with sky130_fd_sc_hd__buf_2 cells on VCCD. The sequencer itself runs in the benches through ngspice's d_cosim with Icarus (`circuits/wake_sequencer.spice`).

## Files

| Path | Contents |
|---|---|
| circuits/tia_core.spice | Input inverter, footer, cascode, fold sinks and their diode, RF, CF, follower |
| circuits/tia_bias.spice | Replica inverters, fold mirror, VCAS divider, IBIAS diode, decoupling |
| circuits/pd_switches.spice | Footers, clamps, IBIAS series switch, fast-charge copies |
| circuits/hemlock_pixel.spice | Analog top, included by the benches |
| rtl/wake_sequencer.sv | Wake-up sequencer (N1 = 10, N2 = 17) |
| benches/ | ngspice decks, one for each bench of the configurations in signoff/ |
| hemlock/ | Measurement code: raw files, eye opening, responses, PRBS source, plots |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Design review, design notes, recorded runs and plots |

## Verification

Every row of the specification is in `signoff/hemlock.limits.toml`, which `signoff/hemlock.toml` includes. The rows run at five corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C) and ff_hot (1.98 V, 85 C). The configuration adds rows of its own for the design review's fixes: the fold pole, the follower's gain, the final OUT level of the wake run, and the wake settling under mismatch.

| Bench | Analysis | Prints |
|---|---|---|
| ac | AC from photocurrent to OUT, and the operating point | zt_dbohm, bw_mhz, vout_v, follower_gain |
| loop | Tian's loop break between the output node and RF | pm_deg, fold_pole_ghz |
| headroom | Operating points with 1 nA and 20 uA | MP1 and MP3 margins beyond Vdsat |
| noise | .noise at 50 MHz | in_pa |
| power | Transient, enabled | active_mw |
| powerdown | Transient, woken and powered down by the sequencer | idd_ua |
| wake | Transient with the sequencer | ready_ns, settle_error_pct, final_offset_mv |
| startup | 10 us supply ramp | ifold_error_pct against the enabled operating point |
| eye | PRBS7 at 250 Mb/s, then `python3 -m hemlock.eye` | eye_height_pct |
| charge | Transient without the sequencer | bias-line errors at FC fall (design bench, no row) |

`signoff/hemlock_schematic.toml` holds the rows that stay on the schematic once the core is drawn. The headroom of MP1 and MP3, with dark current and with 20 uA, reads devices inside tia_core by name, which a drawn core renumbers. The loop's phase margin is kept there as well, as the schematic's figure beside the one in `signoff/hemlock.toml`. The file has its own copies of the five corners and is never given a layout.

Runs kept outside CI are make targets whose output is committed in doc/runs/: `make mismatch-ff-cold`, `make cpu-times` and `make crossings`. The last runs the shortest bench of each block at ten crossings of the ranges, defined in scripts/crossings.toml and scripts/crossings_schematic.toml, which are kept out of signoff/ so that CI does not run them.
