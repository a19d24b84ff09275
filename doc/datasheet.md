# jinreq datasheet

This page and its plots are written by `make datasheet` (sweeps/datasheet.py) after `make test`.

jinreq is a second-order, 4-bit, switched-capacitor delta-sigma modulator for SKY130. It
converts a 20 kHz band at a 1.28 MHz clock (OSR 32) and gives its 4-bit code Y each cycle to a
decimator outside the IP. Its feedback DAC is a segmented cap_mim_m3_1 array, four coarse
elements of four units and seven fine units, each bank with its own data-weighted averaging,
behind a first-order noise-shaped requantizer.

Every figure below comes from the signoff run of commit e5f1d5f, 2026-12-21 (`make test`), read from its table.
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

The worst corner of the sndr row is ff_1v98_85. A row with mismatch samples shows its worst sample.

| row | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | source |
|---|---|---|---|---|---|
| sndr | at least 74 dB | 78.4 (worst of 3) | 79.31 (worst of 3) | 77.18 (worst of 3) | model, on this run's block simulations |
| seg_loss | at most 2 dB | 1.38 (worst of 3) | 0.76 (worst of 3) | 1.07 (worst of 3) | model, on this run's block simulations |
| dc_mean_typ | at most 0.5 %FS | 0 |  |  | whole modulator on transistors, extracted array |
| dc_mean | at most 0.5 %FS | 0 | 0.0694 | 0.0694 | whole modulator on transistors, extracted array |
| ota1_gain | at least 60 dB | 68.5085 | 67.2177 | 68.8907 | schematic |
| ota1_pm | at least 55 deg | 70.7842 | 68.1898 | 71.8954 | schematic |
| ota2_pm | at least 55 deg | 68.9997 | 65.4797 | 71.2251 | schematic |
| quant_thr | at most 0.4 step | 0.216059 |  |  | schematic |
| power | at most 0.8 mW | 0.6093 |  |  | whole modulator on transistors, extracted array |
| model_agree | at most 0.25 %FS | 0 | 0.0694 | 0.0694 | model against the transistors of the same run |
| startup | at most 20 us | 15.3641 | 15.3641 | 15.3641 | whole modulator on transistors, extracted array |
| logic_mismatches | at most 0 count | 0 |  |  | RTL |
| logic_cycles | at least 65536 cycles | 73727 |  |  | RTL |
| logic_reset | at most 0 count | 0 |  |  | RTL |
| flow_setup | at least 0 ns | 8.096 |  |  | routed netlist |
| flow_hold | at least 0 ns | 0.308 |  |  | routed netlist |
| flow_violations | at most 0 count | 0 |  |  | routed netlist |
| sndr_typ_stretch (stretch) | at least 80 dB | 78.4 (worst of 3) |  |  | model, on this run's block simulations |
| seg_loss_stretch (stretch) | at most 1 dB | 1.38 (worst of 3) | 0.76 (worst of 3) | 1.07 (worst of 3) | model, on this run's block simulations |
| sw_settle | at most 100 ppm FS | 0.5 | 2.5 | 2.875 | schematic |
| boot_stress | at most 1 x vdd | 1 | 1 | 1 | schematic |
| ota1_sat | at least 50 mV | 70.6629 | 58.499 | 78.9836 | schematic |
| ota2_sat | at least 50 mV | 68.5854 | 56.729 | 73.8188 | schematic |
| ota2_gain_hi | at least 50 dB | 60.9181 | 61.8825 | 56.4135 | schematic |
| ota2_gain_lo | at least 50 dB | 60.9138 | 61.8794 | 56.3897 | schematic |
| o2_settle | at most 80 uV | 20.9 | 7.2 | 52.5 | schematic |
| loop_code_err | at most 0.25 step | 0 | 0.006 | 0.004 | whole modulator on transistors, extracted array |
| comp_decision | at most 20 ns | 2.13612 | 3.63819 | 1.64073 | schematic |
| comp_reset | at most 40 uV | 0.024425 | 0.00297345 | 0.713211 | schematic |
| clk_nonoverlap_12 | at least 5 and at most 15 ns | 9.756 | 12.287 | 7.869 | schematic |
| clk_nonoverlap_21 | at least 5 and at most 15 ns | 9.782 | 12.281 | 7.872 | schematic |
| clk_early_1 | at least 2 and at most 5 ns | 3.496 | 4.447 | 2.814 | schematic |
| clk_early_2 | at least 2 and at most 5 ns | 3.507 | 4.462 | 2.797 | schematic |
| clk_sel_margin | at least 50 ns | 229.437 | 181.619 | 256.687 | schematic |
| clk_logic_window | at least 30 ns | 45.044 | 63.978 | 35.564 | schematic |
| model_thermal | at least 82.5 dB | 83.02 |  |  | model, on this run's block simulations |
| array_ratio | at most 0.25 % | 0.00311651 | 0.00273882 | 0.00357343 | extracted array |

## Error budget

Each term is the SNDR that the model gives with that impairment alone on the designed loop
(-3 dBFS, 20 kHz, 16384 points); 140 dB means the term is too small to
resolve. The thermal and 1/f terms are estimates.

| term (dB of a -3 dBFS tone) | ff_1v98_85 sample 1 | ff_1v98_85 sample 2 | ff_1v98_85 sample 3 | ss_1v62_m40 sample 1 | ss_1v62_m40 sample 2 | ss_1v62_m40 sample 3 | tt_1v80_27 nominal | tt_1v80_27 sample 1 | tt_1v80_27 sample 2 | tt_1v80_27 sample 3 | what |
|---|---|---|---|---|---|---|---|---|---|---|---|
| quantization | 84.5 | 83.8 | 83.6 | 84.2 | 84.0 | 83.9 | 83.7 | 84.4 | 84.1 | 83.5 | measured flash thresholds, ideal otherwise |
| thermal | 81.8 | 81.8 | 81.8 | 84.6 | 84.6 | 84.6 | 83.0 | 83.0 | 83.0 | 83.0 | kT/C and OTA1's sampled white noise (estimate) |
| 1/f | 93.8 | 93.8 | 93.8 | 95.4 | 95.4 | 95.4 | 94.3 | 94.3 | 94.3 | 94.3 | OTA1's in-band 1/f noise (estimate) |
| mismatch | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | extracted DAC, Cs and Ci1 |
| settling | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | 140.0 | OTA crossover in phase 2 |
| distortion | 140.0 | 140.0 | 140.0 | 95.9 | 95.9 | 95.9 | 140.0 | 140.0 | 140.0 | 140.0 | OTA gain against swing, clipping |
| total | 77.7 | 77.2 | 77.6 | 80.0 | 79.3 | 79.3 | 78.7 | 78.4 | 78.4 | 78.9 | every term together: the sndr row's figure |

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
