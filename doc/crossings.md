# Crossings

The corners of the sign-off move process, supply, temperature and passives together, so slow devices always meet 3.0 V, 0 C and the slowest passives. A real part can sit at any combination inside the specification's ranges (VDD 3.0 to 3.6 V, VDDL 1.08 to 1.32 V, 0 to 70 C). Before the corners count as closed, we run each block's shortest testbench once at the crossings of those ranges. This is a make target outside CI, configured in crossings/tamcolumn_crossings.toml.

## Crossings

| Crossing | MOS | rppd, MIM | VDD (V) | VDDL (V) | Temp (C) | Reason |
| --- | --- | --- | --- | --- | --- | --- |
| slow_cold | ss | wcs | 3.0 | 1.08 | 0 | least headroom and slowest devices |
| fast_hot | ff | bcs | 3.0 | 1.08 | 70 | fast, leaky devices at low supply |
| ff_wcs_hot | ff | wcs | 3.0 | 1.08 | 70 | largest R and C against the least gm |
| ss_bcs_cold | ss | bcs | 3.0 | 1.08 | 0 | smallest compensation and load against the most gm, with the least headroom |

The two passives crossings were placed where they hurt most. With wcs passives the DAC string and the lines are at their largest RC. The bias current comes from the bench and is fixed, so the weak-inversion input pairs have their least gm when hot, and leakage from the pixel's storage node is highest at 70 C too. With bcs passives the Miller and line capacitors are smallest, so the buffers' unity-gain frequency moves toward their second poles, and that is worst when cold, where the same fixed current gives the most gm. Both stay at 3.0 V and 1.08 V, the end of the range with the least headroom for the buffers and the transmission gates and the weakest drive into the level shifters. The HBT corner follows the passives, though the design holds no bipolar device.

## Results

The pixel figures (pixel_tran, anode_drive) come from the extracted pixel layout, and every other figure from the schematic netlists (build/xschem) of the other blocks. Nothing here is from the model. The run was

```
make crossings        # signoff run crossings/tamcolumn_crossings.toml
```

on commit "Corners closed, code 0 black, pixel and array drawn and extracted", in the clean clone of the CI run that the README quotes. It ended with SIGNOFF PASS, 13 of 13 rows met, in 21 seconds on 8 cores. An earlier run on the same sources, before they were committed, printed the same table.

| Bench | Figure | slow_cold | fast_hot | ff_wcs_hot | ss_bcs_cold | Limit | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pixel_tran | pw_err_1_pct (% FS) | 1.039 | 0.937 | 0.896 | 1.049 | -2 to 2 | met |
| pixel_tran | pw_err_128_pct (% FS) | 1.085 | 0.935 | 0.972 | 1.122 | -2 to 2 | met |
| pixel_tran | pw_err_255_pct (% FS) | 1.072 | 1.000 | 0.917 | 1.133 | -2 to 2 | met |
| anode_drive | vdrop_v (V), anode_high | 0.0016 | 0.0012 | 0.0012 | 0.0016 | at most 0.2 | met |
| dac8_inl | dnl_max_lsb (LSB) | 0.010 | 0.005 | 0.005 | 0.010 | at most 1 | met |
| dac8_inl | inl_max_lsb (LSB) | 0.020 | 0.013 | 0.014 | 0.019 | at most 3.84 | met |
| colbuf_follow | span_mv (mV), colbuf_range | 0.033 | 0.045 | 0.045 | 0.033 | at most 1 | met |
| colbuf_settle | settle_ns (ns), colbuf_settling | 288 | 242 | 297 | 255 | at most 600 | met |
| colbuf_ac | phase_margin_deg, colbuf_stability | 79.8 | 78.5 | 80.1 | 78.1 | at least 50 | met |
| rampbuf_follow | span_mv (mV), rampbuf_range | 0.0094 | 0.0107 | 0.0107 | 0.0094 | at most 1 | met |
| rampbuf_ac | phase_margin_deg, rampbuf_stability | 76.2 | 65.4 | 73.9 | 66.7 | at least 50 | met |
| sensecomp_tran | wrong (decisions) | 0 | 0 | 0 | 0 | 0 | met |
| sensecomp_tran | decide_ns (ns) | 1.91 | 1.40 | 1.42 | 1.88 | printed | |
| lshv_tran | delay_ns (ns) | 1.39 | 1.14 | 1.14 | 1.39 | at most 40 | met |

The extracted pixel's pulses lie 0.9 to 1.13% FS above their ideal widths at every crossing, against 0.2 to 0.55% FS for its schematic in an earlier run of the same configuration. The difference is the same for every code, so it is no INL term. It comes from the extracted couplings of the global lines onto the storage node X (ARMB 0.15 fF, AZ and AZB 0.18 fF each, KICK wiring 0.33 fF, EM 0.08 fF), whose edges before emission move X by a few millivolts.

The rows named in the figure column are the ones of signoff/tamcolumn.toml and signoff/tamcolumn.limits.toml, with the same limits. anode_high is stated by the specification at 3.0 V, slow and 0 C, and since every crossing runs at 3.0 V it is held at all four. The other rows are working criteria of our own. Each pixel pulse must lie within the 2% FS window of the column's function row. dac8 must be monotonic, and its INL alone must fit inside the 1.5% FS (3.84 LSB) of the pulse-width INL row. sensecomp must hold every decision until the next 25 MHz clock edge, and lshv must switch both outputs within one 40 ns clock cycle so that the sequencer's edges keep their order.

biasgen has no testbench of its own. It sits in every buffer bench (colbuf_follow, colbuf_settle, colbuf_ac, rampbuf_follow and rampbuf_ac), taking the 5 uA bench current, so the buffer rows are its rows as well.

No block stopped working and no row was missed at any crossing. The passives crossings did turn out to be the hard cases they were chosen for. Column-buffer settling is slowest at ff_wcs_hot (297 ns), and the ramp buffer's phase margin drops from 76 degrees at slow_cold to 67 degrees at ss_bcs_cold, with its lowest value, 65 degrees, at fast_hot, which also has bcs capacitors.

The whole-column benches (column, testmode) and the Monte Carlo benches (pixel_mc, colbuf_offset) were not run at the crossings.
