# hemlock-pixel datasheet

hemlock-pixel is one receiver channel of a photodiode array for visible-light links, a SKY130 hard macro. A shunt-feedback transimpedance amplifier turns the photocurrent of a 0.5 pF photodiode into a voltage, and a source follower drives the next stage. The amplifier is a folded cascode whose input stage is a CMOS inverter (nfet_01v8_lvt and pfet_01v8), so the transconductances of both input devices add, and a replica of that inverter biases the fold. Power-down switches with fast charging of the bias nodes let the wake-up sequencer turn the channel off between bursts and on again within 400 ns. A reference output, OUTR, follows the inverter's trip point, so that the next stage can read OUT - OUTR and reject what the supply, temperature and neighbouring channels do to OUT. The channel's supply current ramps over tens of ns at wake and at power-down, so that a neighbour on the same rails is not kicked. The three analog blocks are drawn, and every figure on this page that comes from transistors was simulated with all three extracted from their layouts, unless the table or its record says otherwise.

```
             VDDA                                                  VCCD
               |                                                     |
 PD  ---> IN --+-- tia_core (inverter, cascode, fold sinks, RF, CF,  |
               |            input capacitor, damping, follower, clamps) +--> OUT (next stage)
               |        ^ VCAS, VSN, VSND, VSF                        |
 IBIAS ---> tia_bias (replica inverters, mirrors, VCAS generator,    |
               |         reference follower) ------------------------+--> OUTR
               ^        ^                                             |
               | ENR, ENC         pd_switches (ramped footer enable,  |
               +-----------------  clamps, fast-charge copies)        |
                        ^ EN_A, FC                                    |
 EN, CLK, RST_N ---> wake_sequencer (SystemVerilog) -----------------+----> READY
```

## Ports

| Port | Direction | Description |
|---|---|---|
| IN | input | Photodiode cathode. The anode is on the substrate. |
| OUT | output | Follower output to the next stage, 0.22 V DC at tt, held at VDDA in power-down |
| OUTR | output | Reference follower from the replica's trip point, 9 to 56 mV above OUT with dark current, held at VDDA in power-down |
| IBIAS | input | Reference current, 10 uA sunk by the channel, opened in power-down. Every figure of the channel holds with IBIAS fed by a current mirror from VDDA placed at the pin. A reference line of several pF charges to VDDA in power-down and leaves OUT more than 1% off its settled level at READY at the slow corners. IBIAS moves VCAS by 5.9 mV per uA, so the fold window's 50 mV budget under mismatch holds with IBIAS within about 2% |
| EN | input | Asynchronous enable, VCCD domain |
| CLK | input | 100 MHz clock, VCCD domain, stopped while EN is low |
| RST_N | input | Asynchronous reset of the sequencer, active low |
| READY | output | High once OUT has settled, 30 CLK cycles after EN |
| VDDA, VSSA | supply | Analog supply and ground |
| VCCD, VSSD | supply | Sequencer supply and ground |

## Using OUTR

OUTR is a follower like OUT's, an eighth of MN5 at twice its current density with a quarter of MN6 on the same gate line VSF, driven from the replica inverter's trip point VREP. The trip point follows VDDA and temperature almost as VQ does, so the next stage should take OUT - OUTR as its input, differentially, and remove the DC offset with its own offset cancellation. OUTR carries no photocurrent signal. Give OUTR the same load as OUT, because its output impedance is several times OUT's (682 ohm at tt and 5.0 kohm at ss_cold, against 174 ohm and 1.4 kohm, review run). No filter sits on OUTR, so it follows the supply up to a few MHz.

| Property of OUT - OUTR | Value | Run |
|---|---|---|
| Offset with dark current | -8.8 (ss_hot) to -56.5 mV (ff_cold), -30.5 mV at tt | doc/runs/datasheet_levels.md |
| Spread under mismatch, one sigma of 30 samples | 4.6 mV at tt, against 3.7 mV on OUT alone (CI run); 4.9 and 4.0 mV at ff_hot in the third cut before the blocks were drawn | `signoff sim signoff/hemlock.toml ac --corner ff_hot --samples 30` for ff_hot |
| VDDA rejection at 1 MHz, referred to the input | 4.6 to 11.3 nA/mV, against 24 to 87 nA/mV on OUT | doc/runs/datasheet_psrr.md |
| The same at 10 and 100 MHz | 22 to 24 and 193 to 206 nA/mV | doc/runs/datasheet_psrr.md |
| Input noise at 50 MHz and 85 C | at most 3.29 pA/rtHz (ss_cold_rclow), against 2.57 on OUT | CI run |

OUT - OUTR rejects the supply five to eight times better than OUT at 1 MHz, three to four times at 10 MHz and hardly at all at 100 MHz, where VO follows VDDA through MP1 while VREP, a diode node, does not. OUTR's own follower adds noise, so OUT - OUTR is noisier than OUT across the band, and its sensitivity is worse than OUT's. It has not been modelled.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, and VCCD equal to it | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Photodiode capacitance, for stability | 0.1 | 0.5 | 0.5 | pF |
| Photodiode series resistance | | 50 | | ohm |
| Dark current | | 1 | | nA |
| Load on OUT and on OUTR (the next stage's inputs) | | 100 | 100 | fF |
| IBIAS, from a current mirror from VDDA at the pin | | 10 | | uA |
| CLK | | 100 | | MHz |

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C) and ff_hot (1.98 V, 85 C), with res and cap high at the slow corners and low at the fast ones. ss_cold_rclow puts slow transistors against low res and cap, and ff_cold_rchigh and ff_hot_rchigh put fast transistors against high res and cap.

## Electrical characteristics

Each row below is a row of the sign-off, with its limit as the specification or the project sets it. Min and Max are over every corner, condition and sample where the row is judged, and Typ is the value at tt. The last column says where the figure comes from: the extracted blocks (tia_core, tia_bias and pd_switches from their layouts, the kit's buffers as schematics), one block extracted on its own, the schematic with estimated wire loads, the model (built from block runs), the RTL, or the routed sequencer. A row whose figure misses its limit is on the list of open items, signoff/pending.

<!-- characteristics: generated by scripts/datasheet_table.py, do not edit below -->

The table is generated from the CI run of commit 688c182.

| Parameter | Min | Typ (tt) | Max | Unit | Limit | Where judged | From |
|---|---|---|---|---|---|---|---|
| Midband transimpedance, photocurrent to OUT | 72.37 | 74.7 | 75.96 | dBohm | at least 71 | 6 corners and conditions | extracted blocks |
| -3 dB bandwidth with the 0.5 pF photodiode | 215.5 | 353 | 403 | MHz | at least 180 | 6 corners and conditions | extracted blocks |
| -3 dB bandwidth, stretch goal | 215.5 | 353 | 403 | MHz | at least 250 (stretch) | 6 corners and conditions | extracted blocks |
| Loop phase margin by loop breaking, photodiode 0.1 to 0.5 pF | 54.07 | 76.93 to 84.66 | 97.71 | deg | at least 50 | 24 corners and conditions | extracted blocks |
| Input-referred current noise at 50 MHz, 85 C | 2.135 | 2.135 | 2.565 | pA/rtHz | at most 3.5 | 6 corners and conditions | extracted blocks |
| Input-referred current noise at 50 MHz, 85 C, stretch goal | 2.135 | 2.135 | 2.565 | pA/rtHz | at most 2.8 (stretch) | 6 corners and conditions | extracted blocks |
| Active power of the channel, from a transient | 3.5 | 3.5 | 3.5 | mW | at most 3.6 | tt | extracted blocks |
| Supply current in power-down, from a transient | 0.5364 |  | 0.5364 | uA | at most 2 | ff_hot | extracted blocks |
| Output error against its settled level when READY rises | 0.02551 | 0.09597 | 0.333 | % | at most 1 | 6 corners and conditions | extracted blocks |
| Enable to READY | 295.1 | 295.1 | 295.1 | ns | at most 400 | 6 corners and conditions | extracted blocks |
| Fold-source current against its settled value 1 us after a 10 us supply ramp | 6.491e-06 | 3.567e-05 | 3.567e-05 | % | at most 5 | 6 corners and conditions | extracted blocks |
| Vertical eye opening at 250 Mb/s, typical corner | 99.92 | 99.92 | 99.92 | % | at least 75 | tt | extracted blocks |
| Vertical eye opening at 250 Mb/s | 98.66 | 99.92 | 99.92 | % | at least 60 | 6 corners and conditions | extracted blocks |
| Midband transimpedance under mismatch | 74.65 |  | 75.13 | dBohm | at least 71 | ss_cold, tt, 60 samples | extracted blocks |
| Output DC level under mismatch, one sigma, reported as is |  | 0.003654 |  | V | reported (stretch) | tt, sigma of 30 samples | extracted blocks |
| Model against transistors, -3 dB bandwidth | 1.079 | 1.857 | 3.044 | % | at most 10 | 6 corners and conditions | model, blocks extracted |
| Self-checking bench failures | 0 | 0 | 0 |  | at most 0 | tt | RTL in Icarus |
| Outputs unknown after reset, Icarus | 0 | 0 | 0 |  | at most 0 | tt | RTL in Icarus |
| Worst setup slack, slow and fast corners | 1.258 | 1.258 | 1.258 | ns | at least 0 | tt | routed sequencer |
| Worst hold slack, slow and fast corners | 0.1559 | 0.1559 | 0.1559 | ns | at least 0 | tt | routed sequencer |
| Routing and DRC violations of the routed sequencer | 0 | 0 | 0 |  | at most 0 | tt | routed sequencer |
| Fold-node pole with the output node at AC ground | 16.55 |  | 16.55 | GHz | at least 8 | ff_cold | extracted blocks |
| Fold-node pole over the loop's crossover, photodiode 0.1 to 0.5 pF | 4.617 | 8.012 to 14.87 | 28.47 |  | at least 3 | 24 corners and conditions | extracted blocks |
| Loop phase margin under mismatch, photodiode 0.1 pF | 59.62 |  | 62.6 | deg | at least 50 | ss_cold cpd=0.1p, 30 samples | extracted blocks |
| Loop phase margin under mismatch, photodiode 0.1 pF, slow transistors with low res and cap | 52.75 |  | 55.66 | deg | at least 50 | ss_cold_rclow cpd=0.1p, 30 samples | extracted blocks |
| VO and OUT in power-down against VDDA, where the clamps hold them | 3.692 | 4.546 | 9.443 | uV | at most 1000 | 6 corners and conditions | extracted blocks |
| Source-follower gain, output node to OUT, at 1 MHz | 0.8159 | 0.8387 | 0.8387 |  | at least 0.75 | 6 corners and conditions | extracted blocks |
| OUT back within 1% of a 10 uA swing after 200 uA for 200 ns | 21.21 | 24.72 | 36.32 | ns | at most 50 | 6 corners and conditions | extracted blocks |
| OUT at the end of the wake run against the enabled operating point of a second channel; a bias that never starts fails here | 0 | 0.0001 | 0.0001 | mV | at most 1 | 6 corners and conditions | extracted blocks |
| Output error against its settled level when FC falls | 0.02853 | 0.3885 | 1.503 | % | at most 5 | 6 corners and conditions | extracted blocks |
| Output error at READY under mismatch, each sample against its own settled level | 0.004198 |  | 0.1874 | % | at most 1 | ss_cold, ss_cold_rclow, tt, 90 samples | extracted blocks |
| Least photocurrent amplitude for a bit-error ratio of 1e-12 at 250 Mb/s, 85 C, model, PRBS15 record | 0.4881 | 0.4881 | 0.6156 | uA | at most 0.64 | 6 corners and conditions | model, blocks extracted |
| Least photocurrent amplitude for a bit-error ratio of 1e-12 at 250 Mb/s, at the corner's temperature, model | 0.4294 | 0.4563 | 0.6292 | uA | at most 0.64 (stretch) | 6 corners and conditions | model, blocks extracted |
| OUT - OUTR with dark current | -56.48 | -30.47 | -8.751 | mV | at least -100 and at most 100 | 6 corners and conditions | extracted blocks |
| OUT - OUTR under mismatch, one sigma, reported as is |  | 4.605 |  | mV | reported (stretch) | tt, sigma of 30 samples | extracted blocks |
| VDDA to OUT - OUTR at 1 MHz, referred to the input | 4.567 | 9.639 | 11.28 | nA/mV | at most 20 | 6 corners and conditions | extracted blocks |
| Input-referred current noise at 50 MHz, 85 C, on OUT - OUTR | 2.417 | 2.417 | 3.287 | pA/rtHz | at most 3.5 | 6 corners and conditions | extracted blocks |
| Receiving channel's OUT - OUTR while one neighbour is on, referred to the input | 0.0007385 | 0.01776 | 0.05412 | uA | at most 0.1 | 6 corners and conditions | extracted blocks |
| Receiving channel's OUT - OUTR during a neighbour's wake, FC fall and power-down, through the reference receiver, referred to the input | 0.01027 | 0.07175 | 0.127 | uA | at most 0.3 | 6 corners and conditions | extracted blocks |
| The same excursion without the receiver's low pass | 0.01293 | 0.2432 | 0.6038 | uA | at most 0.3 (stretch) | 6 corners and conditions | extracted blocks |
| Largest change of the switching neighbour's supply current within 1 ns | 0.05383 | 0.221 | 0.363 | mA | at most 0.1 (stretch) | 6 corners and conditions | extracted blocks |
| -3 dB bandwidth with the 0.5 pF photodiode, fast transistors with high res and cap | 216.2 |  | 247.2 | MHz | at least 180 | ff_cold_rchigh, ff_hot_rchigh | extracted blocks |
| Midband transimpedance, fast transistors with high res and cap | 75.55 |  | 75.98 | dBohm | at least 71 | ff_cold_rchigh, ff_hot_rchigh | extracted blocks |
| Loop phase margin by loop breaking, photodiode 0.1 to 0.5 pF, fast transistors with high res and cap | 89.56 |  | 107.1 | deg | at least 50 | 8 corners and conditions | extracted blocks |
| OUT back within 1% of a 10 uA swing after 200 uA for 200 ns, fast transistors with high res and cap | 32.26 |  | 35.57 | ns | at most 50 | ff_cold_rchigh, ff_hot_rchigh | extracted blocks |
| MP1 source-drain voltage beyond its Vdsat, dark current | 0.09385 | 0.1455 | 0.2149 | V | at least 0.05 | 9 corners and conditions | schematic with wire loads |
| MP1 source-drain voltage beyond its Vdsat, 20 uA photocurrent | 0.06291 | 0.1241 | 0.1832 | V | at least 0.05 | 9 corners and conditions | schematic with wire loads |
| MP3 source-drain voltage beyond its Vdsat, dark current | 0.1931 | 0.4305 | 0.584 | V | at least 0.05 | 9 corners and conditions | schematic with wire loads |
| MP3 source-drain voltage beyond its Vdsat, 20 uA photocurrent | 0.06121 | 0.3147 | 0.4851 | V | at least 0.05 | 9 corners and conditions | schematic with wire loads |
| MN6 drain-source voltage beyond its Vdsat, dark current | 0.06651 | 0.1246 | 0.2606 | V | at least 0.05 | 9 corners and conditions | schematic with wire loads |
| Loop phase margin by loop breaking on the schematic, photodiode 0.1 to 0.5 pF | 53.99 | 76.71 to 84.18 | 106.4 | deg | at least 50 | 36 corners and conditions | schematic with wire loads |
| MP1 source-drain voltage beyond its Vdsat, 20 uA photocurrent, under mismatch | 0.05473 |  | 0.07819 | V | at least 0.05 | ff_hot, ff_hot_rchigh, 60 samples | schematic with wire loads |
| MP3 source-drain voltage beyond its Vdsat, 20 uA photocurrent, under mismatch | 0.05241 |  | 0.06879 | V | at least 0.05 | fs_hot_rchigh, 30 samples | schematic with wire loads |
| MN6 drain-source voltage beyond its Vdsat, dark current, under mismatch | 0.05395 |  | 0.07802 | V | at least 0.05 | ss_cold, 30 samples | schematic with wire loads |
| Output error against its settled level when READY rises, crossings | 0.05884 |  | 0.08315 | % | at most 1 | ff_hot_rchigh, fs_hot, fs_hot_rchigh | schematic with wire loads |
| Output error against its settled level when FC falls, crossings | 0.09413 |  | 0.2949 | % | at most 5 | ff_hot_rchigh, fs_hot, fs_hot_rchigh | schematic with wire loads |
| Gain from IN to VO at 10 kHz, loop broken at FB, biased by tia_bias and pd_switches | 29.79 | 37.19 | 43.53 | dB | at least 29 | 5 corners and conditions | that block extracted |
| VCAS of the block alone with 10 uA into IBN, NR on VSSA and the core's diodes on VSND and VSF | 371.1 | 371.1 | 371.1 | mV | at least 356 and at most 386 | tt | that block extracted |
| Supply current of the block with EN_A and FC low, IBIAS fed from a 10 uA mirror, VDDA and IBIAS counted | 0.06833 | 0.168 | 4.038 | nA | at most 50 | 5 corners and conditions | that block extracted |

<!-- characteristics: end of generated table -->

## Transfer and stability

![Transimpedance and phase at every corner](datasheet/transimpedance.png)

The transimpedance from the photodiode current to OUT is 74.7 dBohm at tt and 72.4 to 76.0 dBohm over the corners, with a -3 dB bandwidth of 353 MHz at tt and 215 MHz at ss_cold, the least (`make datasheet-levels`, doc/runs/datasheet_levels.md). With fast transistors and high res and cap the bandwidth is 216 MHz at 85 C and 247 MHz at -20 C (CI run). The stretch goal of 250 MHz is missed at ss_cold and at those two crossings. At tt the channel gives 0.54 THz ohm per mW (transimpedance times bandwidth over active power, 5,435 ohm times 353 MHz over 3.50 mW).

![Loop gain and phase](datasheet/loop.png)

The loop is broken between VO and RF by Tian's method. The least phase margin is 54.1 deg, at ss_cold_rclow with a 0.1 pF photodiode, where the loop crosses over at 381 MHz and the fold pole is at 1.76 GHz. At tt the margin is 76.9 deg with 0.1 pF and 84.7 deg with 0.5 pF (`make datasheet-loop`, doc/runs/datasheet_loop.md). Under mismatch the least of 30 samples at ss_cold_rclow is 52.8 deg (row phase_margin_mismatch_rclow). An RC from VO to VSSA (about 12 kohm and 0.26 pF) damps the output node where the pair is slow, which holds that margin with CF at about 50 fF. The open-loop gain from IN to VO is 29.8 dB at ff_hot and up to 43.5 dB at the slow corners.

## Noise and sensitivity

![Input noise against frequency](datasheet/noise.png)

The input-referred current noise is 2.13 pA/rtHz at 50 MHz and 85 C at tt, and at most 2.57 pA/rtHz at 85 C over the corners (CI run). At tt and 27 C it is 3.69 pA/rtHz at 1 MHz, 2.12 pA/rtHz at 100 MHz and 10.8 pA/rtHz at 1 GHz. Below 10 MHz flicker noise and the follower sink's gate line raise it, and above 200 MHz the amplifier's voltage noise across the input capacitance does (`make datasheet-noise`, doc/runs/datasheet_noise.md).

![Error ratio against photocurrent amplitude](datasheet/error_ratio.png)

The sensitivity is the least photocurrent amplitude (high level less low level) that gives a bit-error ratio of 1e-12 at 250 Mb/s. It comes from the model, because the records that it needs are far too long for transistor transients. The model's PRBS15 record is passed through the channel's transfer and a reference receiver, a fourth-order Bessel-Thomson low pass at 0.75 times the bit rate that stands for the next stage's bandwidth. The output noise through the same receiver is taken as Gaussian. At each sampling instant the error ratio is the mean, over every bit of the record, of the Gaussian tail beyond that bit's own distance to the mid threshold, so intersymbol interference and noise are both counted without counting errors. The best instant is searched over three bits.

| Corner | Temperature (C) | Sensitivity (uA) | At 85 C (uA) |
|---|---|---|---|
| tt | 27 | 0.456 | 0.488 |
| ss_cold | -20 | 0.520 | 0.519 |
| ss_hot | 85 | 0.519 | 0.519 |
| ff_cold | -20 | 0.429 | 0.507 |
| ff_hot | 85 | 0.507 | 0.507 |
| ss_cold_rclow | -20 | 0.629 | 0.616 |

These figures are from `make model-records` (doc/runs/model_records.md). A PRBS20 record and a record of 64 samples a bit give the same figures to within 0.8%. The sign-off holds the sensitivity at 85 C against 0.64 uA, the figure of a channel that just meets the specification's transimpedance, bandwidth and noise limits (one pole at 180 MHz and 3.5 pA/rtHz of white noise). The same bound at each corner's own temperature is a stretch row, met with 0.629 uA at ss_cold_rclow and -20 C.

## Eye

![Eye at tt and at ss_cold_rclow](datasheet/eye.png)

With a 10 uA PRBS7 photocurrent at 250 Mb/s the vertical eye opening is 99.9% at tt and 98.7% at ss_cold_rclow, the least over the corners (`make datasheet-eye`, doc/runs/datasheet_eye.md).

## Power and levels

| Corner | Active power (mW) | Power-down current (uA) | OUT DC level (V) | OUT - OUTR (mV) | VO and OUT below VDDA in power-down (uV) |
|---|---|---|---|---|---|
| tt | 3.50 | 0.006 | 0.224 | -30.5 | 4.5 |
| ss_cold | 0.34 | 0.002 | 0.113 | -14.8 | 6.2 |
| ss_hot | 1.54 | 0.011 | 0.184 | -8.8 | 8.6 |
| ff_cold | 7.78 | 0.007 | 0.324 | -56.5 | 3.7 |
| ff_hot | 10.54 | 0.536 | 0.424 | -48.2 | 9.4 |
| ss_cold_rclow | 0.34 | 0.002 | 0.113 | -14.3 | 6.1 |

The specification limits active power at tt only (3.6 mW). The inverter's current follows process and supply, because the pair's quiescent point sets it, so active power is 0.34 mW at the slow corners and up to 10.5 mW at ff_hot. OUTR's follower adds 61 uA, so active power at tt is 3.5003 mW, 0.3 uW over the third cut's budget of 3.5 mW. Power-down current is counted on VDDA, VCCD and IBIAS together (`make datasheet-levels`, doc/runs/datasheet_levels.md). In power-down the clamps hold VO, IN, OUT and OUTR at VDDA.

The powerdown bench runs the sequencer at transistor level, on the kit's sky130_fd_sc_hd cells (33 cells synthesised by Yosys), so the power-down current includes its leakage: 4.5 nA from VCCD at ff_hot. The kit's cell netlists leak far less than their Liberty views (one dfrtp_1 at ff, 100 C and 1.95 V draws 0.64 nA against about 18 nA) and carry no junction areas, so the sequencer's real leakage may be higher. The Liberty figures put it at about 0.25 uA, which would still leave the row at about 0.8 uA. The other transistor runs carry the sequencer as a digital model, so its own clocked power is not in them. The routed sequencer draws 202 uW at 100 MHz at the fast Liberty corner (139 uW at the slow one), from the flow's power report with the timer's default switching activity. CLK must be stopped while EN is low, so in power-down only the flip-flops' leakage is left.

OUT's DC level under mismatch has a spread of 3.7 mV (one sigma of 30 samples at tt, sign-off row output_level_spread). There is no trim.

## Supply rejection

![Supply rejection at every corner](datasheet/psrr.png)

Ripple on VDDA, referred to the input as the photocurrent that would give the same change of OUT, is 56 nA/mV at 1 MHz, 254 nA/mV at 100 MHz and 1.16 uA/mV at 500 MHz at tt, and up to 1.24 uA/mV at 500 MHz at ff_hot (`make datasheet-psrr`, doc/runs/datasheet_psrr.md). VDDA moves the inverter's trip point, so the channel has little rejection of its own: 1 mV of ripple at 100 MHz is about 3% of a 10 uA signal. You must keep VDDA quiet, with local decoupling and its own supply to the array, or read OUT - OUTR (section Using OUTR).

## Linear range and overload

The DC transfer from 0 to 20 uA stays within 0.3% of its straight line at every corner, and the incremental transimpedance within 0.29 dB of its small-signal value (`make datasheet-linearity`, doc/runs/datasheet_linearity.md).

![Recovery from a 200 uA overload](datasheet/overload.png)

After 200 uA for 200 ns, OUT is back within 1% of a 10 uA swing in 21 to 36 ns, 25 ns at tt (`make datasheet-overload`, doc/runs/datasheet_overload.md), and in 32 to 36 ns with fast transistors and high res and cap (CI run). The sign-off holds it to 50 ns at every corner. The follower sink has its own gate line, VSF, with 2 pF straight on its diode, and the sinks' gate line VSN is behind 10 kohm with 0.9 pF, so OUT's and VO's swing does not hold either line for long.

## Wake-up and power-down

![Wake-up at tt](datasheet/wake.png)

EN is synchronised to CLK by two flip-flops. EN_A and FC rise together on the third CLK edge after EN, FC falls 20 cycles later, and READY rises 7 cycles after that, 295 ns after EN at tt (`make datasheet-wake`, doc/runs/datasheet_wake.md). At READY, OUT is within 0.34% of its settled level at every corner (0.08% at the crossings where the ramp is slowest, on the schematic) and within 0.19% under mismatch, and within 1.6% already when FC falls (CI run). VSN, VCAS and VSF each have a fast-charge copy. EN low clears the sequencer at once, without a CLK edge, and the channel then ramps down. RST_N clears the sequencer as well. The RTL clears the same way in simulation, also when RST_N or EN is low from time zero.

The channel's supply current ramps at wake and at power-down. Inside pd_switches, EN_A and FC pass through RCs, and the footers' gate ENR follows a slow RC after a quick pedestal near their threshold, then a finisher takes it to VDDA. At ff_hot the current passes 10% of its final level 57 ns after EN and 90% 30 ns later, with the copies' current on top until FC falls, and at ss_cold the same takes 139 ns (A's supply current in the runs of `make datasheet-neighbour`). The slow corners need that long, which is why FC lasts 20 cycles. At FC's fall the copies' switches open at once and their current ramps off over tens of ns. At power-down the footers' current falls over about 250 ns at ff_hot, and the clamps engage only once ENR has fallen near the footers' threshold. The top panel of the plot in section Beside a neighbour shows the supply current against time.

The sequencer's own testbench (benches/wake_sequencer_tb.sv) checks EN_A, FC and READY against a reference model at every CLK edge and input change in 700 scenarios, among them EN falling at every count, reset in every state and a second wake after a power-down. Its reset test (benches/wake_sequencer_reset.sv) checks each output for an unknown value after reset, with the inputs unknown at power-up and with them driven from time zero. Both pass in Icarus. The sequencer goes through the stock OpenROAD flow on sky130hd (scripts/flow.sh) and routes with no violation, with a worst setup slack of 1.26 ns and a worst hold slack of 0.16 ns at the slow and fast corners with a 5% derate (CI run).

## Beside a neighbour

![A neighbour's supply current and the receiving channel's outputs](datasheet/neighbour.png)

In an array the channels share their rails. The neighbour bench (benches/neighbour.sp) holds two channels on the tile's rail model: VDDA and VSSA each reach both channels through one shared 0.5 ohm in series with 1 nH (a pad and its bond wire), with no decoupling but what the channels hold (about 1 pF behind 50 ohm each). VCCD, VSSD and IBIAS are ideal. Channel A is woken by its own sequencer at 300 ns and powered down at 1.8 us, then woken again at 2.5 us and powered down 150 ns later, while FC is high. Channel B is enabled and dark throughout. B's figures are referred to its input by its own transimpedance, taken from a 1 uA step at the end of the run. The excursions are the largest departures from the level before each event, through the reference receiver (a fourth-order Bessel-Thomson low pass at 187.5 MHz, the one with which the sensitivity is defined) and raw.

| Corner | Shift while A is on (uA) | Excursion, receiver band (uA) | Excursion, raw (uA) | OUT alone: shift, band excursion (uA) | A's supply step (mA) | A's peak current (mA) | A's largest change in 1 ns (mA) |
|---|---|---|---|---|---|---|---|
| tt | 0.018 | 0.072 | 0.24 | 0.106, 0.186 | 1.91 | 2.74 | 0.22 |
| ss_cold | 0.001 | 0.010 | 0.01 | 0.005, 0.025 | 0.20 | 0.32 | 0.05 |
| ss_hot | 0.006 | 0.028 | 0.08 | 0.032, 0.073 | 0.93 | 1.33 | 0.09 |
| ff_cold | 0.042 | 0.125 | 0.57 | 0.330, 0.484 | 3.84 | 5.49 | 0.36 |
| ff_hot | 0.054 | 0.127 | 0.60 | 0.448, 0.633 | 5.21 | 7.32 | 0.27 |
| ss_cold_rclow | 0.001 | 0.013 | 0.02 | 0.006, 0.034 | 0.20 | 0.33 | 0.10 |

These figures are from `make datasheet-neighbour` (doc/runs/datasheet_neighbour.md). The sign-off holds the shift to 0.1 uA and the band excursion to 0.3 uA at every corner, for one switching neighbour. On OUT alone the shift is 0.45 uA at ff_hot, which is why a receiving channel must be read through OUT - OUTR. The raw excursion is set by spikes shorter than 1 ns at A's EN_A edge and at FC's fall, far above a receiver's band, and A's current still changes by up to 0.36 mA within 1 ns. Both are printed as stretch rows and missed. The rail resistance of a drawn macro is not in this model.

## Layout

The three blocks are drawn by Magic scripts from the kit's device generators, each 61.24 um wide so that they stack into the channel macro. `make layout` draws them into build/layout/, and `make layout-png` makes these pictures.

| Block | Size (um) | Area (um2) | Estimate before drawing (um2) |
|---|---|---|---|
| tia_core | 61.24 x 33.16 | 2,031 | drawn before the estimate |
| tia_bias | 61.24 x 22.82 | 1,398 | 1,180 |
| pd_switches | 61.24 x 40.84 | 2,501 | 1,300 |
| The three | | 5,930 | 4,510 |

The areas are signoff's (BLOCK.area_um2 in the CI run). The three blocks take 5,930 um2 against the 4,000 um2 planned for the whole macro. The estimate counted the poly resistors at their width rather than at their 0.83 um pitch, and pd_switches holds 760 um of them for the quiet wake. The design note "Third cut: area plan" gives the way to the goal: the core redrawn with its MIMs over its devices, and the switch block's long resistors replaced.

![Layout of tia_core](tia_core_layout.png)

MN4D and MN4 share one common-centroid row at 0.5 um, and MN6D and MN6 another at 0.25 um, each with a dummy at each end. RF, CF, the input capacitor and the damping network are placed beside the devices.

![Layout of tia_bias](tia_bias_layout.png)

The VCAS divider's thirteen segments stand interdigitated between two dummies on the west side. Along the north edge, where pd_switches abuts, lie the IBIAS diode units, the replica NMOS and one n-well with the PMOS row, in which the replica and mirror PMOS form one common-centroid group at the core's finger, between the MOS capacitors of VCAS and VREP. The capacitors of VSN and VSF fill the south half. Two MIMs on VSF and two for the supply decoupling cover all of it but the reference follower, which sits at the east edge in the core's follower geometry, away from every switched net.

![Layout of pd_switches](pd_switches_layout.png)

The fast-charge copies' units and the VCAS copy's divider lie along the south edge, where tia_bias abuts with the devices that they copy, with the footers and the ramp's capacitor beside them. The logic's NMOS and PMOS rows sit in the middle, and the resistors of the ramp, its pedestal, the copies' gate filter and the slow enables run across the full width at the top, with metal1 tracks over their bodies.

## The model

hemlock/model.py models the channel's transfer, noise and bit errors from its node equations. The command bench `model` runs four block runs at each corner through the same netlists as the sign-off, with the blocks extracted: the amplifier's gain and output impedance with the loop broken at FB, the feedback network, the input node's admittance and three open-loop .noise runs. It fits the amplifier's transconductance and fold pole, VO's resistance, pole and two lags (the sink gate line and the damping network), RF and CF, the input capacitance and the follower, and never looks at the closed-loop response. The closed-loop AC of the whole channel then serves as the transistor reference. In the CI run the model's -3 dB bandwidth agrees with it to within 2.5% at every corner (row model_bandwidth, limit 10%).

## Limitations

- Supply rejection on OUT alone is low, and active power rises to 10.5 mW at ff_hot. OUT - OUTR rejects the supply well at 1 MHz but hardly at 100 MHz.
- A neighbour's wake kicks OUT - OUTR by up to 0.60 uA raw at ff_hot, in spikes under 1 ns; through the reference receiver it is at most 0.13 uA. The neighbour's current still changes by up to 0.36 mA within 1 ns (ff_cold), over the plan's 0.1 mA.
- OUT - OUTR is noisier than OUT, and its sensitivity is worse than OUT's and has not been modelled.
- Active power at tt is 3.50 mW, 0.3 uW over the 3.5 mW budget.
- The three drawn blocks take 5,930 um2, against the 4,000 um2 planned for the channel macro.
- MP1's margin beyond Vdsat with 20 uA under mismatch, at ff with high res and cap and 85 C, is 50.8 mV at 1.98 V but 43.8 to 45.6 mV between 1.62 and 1.80 V, under the 50 mV budget. The sign-off holds it at the corners' supplies only.
- IBIAS must be within about 2% of 10 uA for MP1 and MP3 to keep 50 mV under mismatch at 1.98 V and 85 C with high res and cap.
- The stretch bandwidth of 250 MHz is missed at ss_cold (215 MHz) and with fast transistors and high res and cap (216 and 247 MHz).
