# jinreq datasheet

This page and its plots are written by `make datasheet` (sweeps/datasheet.py) after `make test`.

jinreq is a second-order, 4-bit, switched-capacitor delta-sigma modulator for SKY130. It
converts a 20 kHz band at a 1.28 MHz clock (OSR 32) and gives its 4-bit code Y each cycle to a
decimator outside the IP. Its feedback DAC is a segmented cap_mim_m3_1 array, four coarse
elements of four units and seven fine units, each bank with its own data-weighted averaging,
behind a first-order noise-shaped requantizer.

Every figure below comes from the signoff run of commit c9533a4, 2026-12-22 (`make test`), read from its table.
Rows marked model come from the real-number model, which takes its block figures from
simulations of the blocks made in that same run at the same corner; its in-band thermal and
1/f noise are estimates from .noise and kT/C. Rows marked schematic come from transistor
simulations of the schematic, and rows marked extracted from the drawn and extracted DAC array.
The plots come from the model with the parameters of that run.

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.8 V, full scale 0.8 V differential peak |
| vrefp, vrefn | in | references, 1.2 and 0.4 V |
| vcm, vcmi | in | 0.8 V common mode, 0.35 V OTA input common mode |
| ibias | in | 10 uA bias current, pushed in from vdd |
| clk | in | 1.28 MHz clock, phase 1 while high |
| rst_n | in | reset, active low, held for 3 us after the supply reaches 90 % |
| y3..y0 | out | quantizer code Y, 0..15; the DAC value is 2Y - 15 units |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.62 to 1.98 V (the kit's 1.8 V devices) |
| temperature | -40 to 85 C |
| clock | 1.28 MHz, 1 ns edges |
| references | vrefp - vrefn = 0.8 V, each through 10 ohm with 1 nF |
| input | 100 ohm a side with a 10 pF anti-alias capacitor |

## Results

The worst corner of the sndr row is ff_1v98_85. A row with mismatch samples shows its worst sample;
its status is signoff's, and a missed row that is not a stretch row stands in signoff/pending.

| row | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | source | status |
|---|---|---|---|---|---|---|
| sndr | at least 74 dB | 78.05 (worst of 3) | 79.58 (worst of 3) | 77.39 (worst of 3) | model, on this run's block simulations | met |
| seg_loss | at most 2 dB | 0.64 (worst of 3) | 0.58 (worst of 3) | 0.57 (worst of 3) | model, on this run's block simulations | met |
| dc_mean_typ | at most 0.5 %FS | 0 |  |  | whole modulator on transistors, extracted array | met |
| dc_mean | at most 0.5 %FS | 0 | 0 | 0.0694 | whole modulator on transistors, extracted array | met |
| ota1_gain | at least 60 dB | 68.5085 | 67.2177 | 68.8907 | schematic | met |
| ota1_pm | at least 55 deg | 70.7844 | 68.1898 | 71.8954 | schematic | met |
| ota2_pm | at least 55 deg | 68.9997 | 65.4797 | 71.2251 | schematic | met |
| quant_thr | at most 0.4 step | 0.216059 |  |  | schematic | met |
| power | at most 0.8 mW | 0.6088 |  |  | whole modulator on transistors, extracted array | met |
| model_agree | at most 0.25 %FS | 0 | 0 | 0.0694 | model against the transistors of the same run | met |
| startup | at most 20 us | 5.9891 | 4.4266 | 8.3328 | whole modulator on transistors, extracted array | met |
| logic_mismatches | at most 0 count | 0 |  |  | RTL | met |
| logic_cycles | at least 65536 cycles | 73727 |  |  | RTL | met |
| logic_reset | at most 0 count | 0 |  |  | RTL | met |
| flow_setup | at least 0 ns | 8.096 |  |  | routed netlist | met |
| flow_hold | at least 0 ns | 0.308 |  |  | routed netlist | met |
| flow_violations | at most 0 count | 0 |  |  | routed netlist | met |
| sndr_typ_stretch (stretch) | at least 80 dB | 78.05 (worst of 3) |  |  | model, on this run's block simulations | missed (stretch) |
| seg_loss_stretch (stretch) | at most 1 dB | 0.64 (worst of 3) | 0.58 (worst of 3) | 0.57 (worst of 3) | model, on this run's block simulations | met (stretch) |
| sw_settle | at most 100 ppm FS | 0.5 | 2.5 | 2.875 | schematic | met |
| boot_stress | at most 1 x vdd | 1 | 1 | 1 | schematic | met |
| ota1_sat | at least 50 mV | 70.6629 | 58.499 | 78.9836 | schematic | met |
| ota2_sat | at least 50 mV | 68.5854 | 56.729 | 73.8257 | schematic | met |
| ota2_gain_hi | at least 50 dB | 60.918 | 61.8825 | 56.4141 | schematic | met |
| ota2_gain_lo | at least 50 dB | 60.9138 | 61.8794 | 56.3903 | schematic | met |
| o2_settle | at most 80 uV | 20.9 | 7.2 | 52.5 | schematic | met |
| loop_code_err | at most 0.25 step | 0 | 0.003 | 0.008 | whole modulator on transistors, extracted array | met |
| comp_decision | at most 20 ns | 2.13612 | 3.63819 | 1.64073 | schematic | met |
| comp_reset | at most 40 uV | 0.024425 | 0.00297345 | 0.713211 | schematic | met |
| clk_nonoverlap_12 | at least 5 and at most 15 ns | 9.756 | 12.287 | 7.869 | schematic | met |
| clk_nonoverlap_21 | at least 5 and at most 15 ns | 9.782 | 12.281 | 7.872 | schematic | met |
| clk_early_1 | at least 2 and at most 5 ns | 3.496 | 4.447 | 2.814 | schematic | met |
| clk_early_2 | at least 2 and at most 5 ns | 3.507 | 4.462 | 2.797 | schematic | met |
| clk_sel_margin | at least 50 ns | 229.437 | 181.619 | 256.687 | schematic | met |
| clk_logic_window | at least 30 ns | 45.044 | 63.978 | 35.564 | schematic | met |
| model_thermal | at least 82.5 dB | 80.01 |  |  | model, on this run's block simulations | missed |
| array_ratio | at most 0.25 % | 0.00311651 | 0.00273882 | 0.00357343 | extracted array | met |

Open items, as signoff/pending lists them:

- jinreq:spec:model_thermal: 80.01 dB at tt_1v80_27 against at least 82.5 (model, nominal devices; the tone's mean-square power over kT/C 24.01 uV and OTA1's sampled 32.02 uV in band, R26): unmet until the noise redesign (R27, R31, the capacitors doubled)
- jinreq:faults:fault_circuit_1: aimed at model_thermal, which is missed without the fault too, so it can catch nothing: the slip takes that figure to 79.31 dB (fault check of the CI run of c9533a4), and no other model row crosses its limit under it (working runs of a faulted copy, nominal devices: sndr 77.49 / 79.43 / 76.85 dB at tt / ss / ff against 74, seg_loss at most 0.56 dB against 2), nor does an ota1 row (schematic, three corners); the dc and startup benches were not run under it. It can catch again once model_thermal is met

## Error budget

Each term is the tone's mean-square power over the in-band power of that impairment alone on
the designed loop (-3 dBFS, 20 kHz, 16384 points), on the sndr row's scale;
140 dB means the term is too small to resolve. The thermal and 1/f terms are
estimates from .noise and kT/C. The last row adds the six terms as powers, beside the total.

| term (dB of a -3 dBFS tone) | ff_1v98_85 sample 1 | ff_1v98_85 sample 2 | ff_1v98_85 sample 3 | ss_1v62_m40 sample 1 | ss_1v62_m40 sample 2 | ss_1v62_m40 sample 3 | tt_1v80_27 nominal | tt_1v80_27 sample 1 | tt_1v80_27 sample 2 | tt_1v80_27 sample 3 | what |
|---|---|---|---|---|---|---|---|---|---|---|---|
| quantization | 84.5 | 83.8 | 83.6 | 84.2 | 84.0 | 83.9 | 83.7 | 84.4 | 84.1 | 83.5 | measured flash thresholds, ideal otherwise |
| thermal | 78.8 | 78.8 | 78.8 | 81.5 | 81.6 | 81.5 | 80.0 | 80.0 | 80.0 | 80.0 | kT/C and OTA1's sampled white noise (estimate) |
| 1/f | 90.8 | 90.8 | 90.8 | 92.4 | 92.4 | 92.4 | 91.3 | 91.3 | 91.3 | 91.3 | OTA1's in-band 1/f noise (estimate) |
| mismatch | 116.6 | 120.6 | 115.5 | 116.6 | 122.6 | 116.6 | 140.0 | 116.3 | 121.3 | 116.6 | extracted DAC, Cs and Ci1 |
| settling | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | OTA crossover in phase 2 |
| distortion | 140.0 | 140.0 | 140.0 | 95.9 | 95.9 | 95.9 | 140.0 | 140.0 | 140.0 | 140.0 | OTA gain against swing, clipping |
| total | 77.9 | 77.4 | 77.5 | 79.7 | 79.6 | 79.8 | 78.7 | 78.8 | 78.4 | 78.0 | every term together: the sndr row's figure |
| sum of the terms | 77.5 | 77.4 | 77.3 | 79.4 | 79.3 | 79.2 | 78.2 | 78.4 | 78.4 | 78.2 | the six terms above added as powers, beside the total |

## Spectrum

![model spectrum at typical](model_spectrum_tt_1v80_27.png)
![model spectrum at ff_1v98_85](model_spectrum_ff_1v98_85.png)

## SNDR against input amplitude

The model's SNDR peaks at 80.7 dB for a -0.5 dBFS input (tt_1v80_27, nominal devices).

![SNDR against amplitude](model_sndr_amplitude.png)

## Stable input range against frequency

The signal transfer function 2z^-1 - z^-2 gains up to 3 toward fs/2, so the largest input that
keeps the quantizer out of overload falls with frequency. The table gives the largest tone, in
0.5 dB steps, for which the model's codes never reach 0 or 15 in 4096 cycles (tt_1v80_27, nominal devices),
which is the quantizer's no-overload range.

| frequency | largest stable input |
|---|---|
| 1.2 kHz | -2.5 dBFS |
| 5.0 kHz | -3.0 dBFS |
| 20.0 kHz | -3.0 dBFS |
| 80.0 kHz | -3.5 dBFS |
| 160.0 kHz | -5.0 dBFS |
| 320.0 kHz | -8.5 dBFS |
| 480.0 kHz | -11.5 dBFS |
| 639.7 kHz | -11.5 dBFS |

![stable range](model_stable_range.png)

## Layout

![DAC array](dac_array.png)
