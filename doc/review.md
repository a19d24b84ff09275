# jinreq review table

The project's own review table: each finding of the design review of the plan ("Design review
of the jinreq plan", its table of findings DR-1..DR-10) with the test or run that shows it in
this project, and its status today. Figures are schematic figures from the run named; "CI"
means the row is judged by `signoff run signoff/jinreq.toml` in `make test`.

| id | finding | test or run in the project | status today |
|---|---|---|---|
| DR-1 | phase margin measured in the easy phase | benches/ota1.sp and benches/ota2.sp put the OTA in the phase-1 and in the phase-2 feedback network (CMFB capacitors in hold) and print pm_dm_p1_deg, pm_dm_p2_deg, pm_cm_p1_deg, pm_cm_p2_deg and their minimum pm_worst_deg; rows ota1_pm and ota2_pm (CI, every corner) | shown: worst margin 78.5 / 79.4 / 77.8 deg (OTA1) and 80.9 / 80.9 / 80.5 deg (OTA2) at tt / ss / ff (CI run of 1d4f049) |
| DR-2 | ladder span misstated | netlist/ladder.spice: one res_high_po string of 20 equal segments from VREFN to VREFP, comparator k on nodes k+2 and 18-k (netlist/flash.spice); benches/quant.sp prints each threshold against its ideal (2k-16) x 40 mV at every corner's nominal run and in each mismatch sample (thr1_err_steps..thr15_err_steps) | shown; nominal errors at most 0.13 segment at all three corners (helper runs of the quant bench with signoff sim, nominal, no seed) |
| DR-3 | two readings of "ladder step" | benches/quant.sp measures the segment voltage (seg_mv) and divides every error by it; row quant_thr (CI, 10 samples at typical) | shown; the row itself is unmet: 0.418 segment, mean of 10 samples at typical (CI run of 1d4f049), pending after two recorded attempts |
| DR-4 | input capacitor outside the drawn array | netlist/dac_array.spice holds Cs and Ci1 as 15 units each beside the 23 DAC units a side, one instance a unit (written by tools/gen_dac_array.py) | in the schematic; the drawn and extracted array, and the dc and model runs on it with Cs/15Cu printed, are not built yet (pending: dac_array_layout) |
| DR-5 | mid-supply switches off at ss_1v62_m40 | input and Cs sampling through bootsw (netlist/bootsw.spice), top plates at VCMI on nfets, VCM resets on lvt nfets, the Cs2 sampler an lvt transmission gate, CMFB switches lvt transmission gates; benches/sw.sp settles every switch type at 0.4, 0.8, 0.9 and 1.2 V and prints in_use_worst_err_ppm over the levels each passes in the modulator; project row sw_settle (CI, every corner, 100 ppm = 0.01 %); dc row at ss_1v62_m40 (CI) | shown for the switches in use: worst 0.5 / 2.5 / 1.25 ppm of FS at tt / ss / ff; dc row met at ss_1v62_m40 (CI run of 1d4f049). lvt nfets and top-plate nfets do not pass 0.9-1.2 V at ss_1v62_m40 and are not used there (printed by the bench) |
| DR-6 | input common mode of OTAs and comparators | OTAs: lvt PMOS input pairs at VCMI = 0.35 V; benches/ota1.sp and ota2.sp print tail, input, sink and cascode saturation margins at every corner. Comparators: long-L nfet inputs at 0.8 V; benches/sw.sp prints the decision time at 4 mV overdrive (project row comp_decision, CI, every corner) | shown: decision 1.41 / 2.17 / 1.02 ns at tt / ss / ff (CI run of 1d4f049); OTA2's NMOS cascode margin is 19 mV at ff_1v98_85 at the 0.45 V swing end (helper run), thin |
| DR-7 | no operating point with the CMFB in hold | the OTA benches settle the CMFB in a clocked transient, hold the control node for DC only, then run AC; they print vocm_v and vocm_err_mv and print an Error line (which voids the run) when the output common mode is more than 50 mV from VCM | shown: output common mode within 2.7 / 8.5 / 9.2 mV (OTA1) and 1.8 / 6.7 / 9.7 mV (OTA2) of VCM at tt / ss / ff (CI run of 1d4f049) |
| DR-8 | stable input range stated only in band | benches drive the input through 100 ohm and 10 pF a side (benches/jinreq_tb.inc) | the model sweep of stable amplitude against frequency and the transistor overload-and-recovery run are not built yet (they come with the model) |
| DR-9 | budget left out 1/f noise | benches/ota1.sp prints in-band (20 Hz-20 kHz) input-referred noise_1f_uv and noise_th_uv from .noise (an estimate, labelled) | printed: 1/f 3.5 / 3.1 / 3.8 uV rms and thermal 2.0 / 1.6 / 2.3 uV rms at OTA1's input, tt / ss / ff (CI run of 1d4f049; times 2.5 at the modulator input, 1/f is 8.8-9.4 uV against the 10 uV line); the model's SNDR with both noise terms is not built yet |
| DR-10 | CI time did not close | quant bench at 20 MHz with ramps only across each threshold; dc bench with KLU and relaxed tolerances (design notes); each bench's time and CI's wall time recorded in the README | both over: dc 24 min at typical on an idle machine and 30-39 min a corner in CI (target 20); quant 126 s a sample on an idle core and 141-176 s in CI (target 90); CI wall time 2,339 s on 8 cores (target about 30 min) (CI run of 1d4f049) |
