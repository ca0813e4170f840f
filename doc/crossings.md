# Crossings

The corners of the sign-off move process, supply, temperature and passives together, so slow devices always meet 3.0 V, 0 C and the slowest passives. A real part can sit at any combination inside the specification's ranges (VDD 3.0 to 3.6 V, VDDL 1.08 to 1.32 V, 0 to 70 C). Before the corners count as closed, we run each block's shortest testbench once at the crossings of those ranges. This is a make target outside CI, configured in crossings/tamcolumn_crossings.toml.

## Crossings

| Crossing | MOS | rppd, MIM | VDD (V) | VDDL (V) | Temp (C) | Reason |
| --- | --- | --- | --- | --- | --- | --- |
| slow_cold | ss | wcs | 3.0 | 1.08 | 0 | least headroom and slowest devices |
| fast_hot | ff | bcs | 3.0 | 1.08 | 70 | fast, leaky devices at low supply |
| ff_wcs_hot | ff | wcs | 3.0 | 1.08 | 70 | largest R and C against the least gm |
| ss_bcs_cold | ss | bcs | 3.0 | 1.08 | 0 | smallest compensation and load against the most gm, with the least headroom |
| ss_hv_cold | ss | wcs | 3.6 | 1.08 | 0 | slow shifter NMOS from the lowest VDDL against the strongest PMOS load |
| ss_hv_hot | ss | wcs | 3.6 | 1.08 | 70 | the same, hot |

The two passives crossings were placed where they hurt most. With wcs passives the DAC string and the lines are at their largest RC. The bias current comes from the bench and is fixed, so the weak-inversion input pairs have their least gm when hot, and leakage from the pixel's storage node is highest at 70 C too. With bcs passives the Miller and line capacitors are smallest, so the buffers' unity-gain frequency moves toward their second poles, and that is worst when cold, where the same fixed current gives the most gm. Both stay at 3.0 V and 1.08 V, the end of the range with the least headroom for the buffers and the transmission gates. The level shifters are ratioed, so they are weakest at the other end of VDD. Their NMOS, driven from VDDL, must pull a node down against a PMOS load driven from VDD, and that load is strongest at 3.6 V. The two ss_hv crossings put slow devices at VDD 3.6 V against VDDL 1.08 V, cold and hot. The HBT corner follows the passives, though the design holds no bipolar device.

## Results

The pixel figures (pixel_tran, anode_drive) come from the extracted pixel layout, the colbuf figures from the extracted array as one of their two loads, and every other figure from the schematic netlists (build/xschem) of the other blocks. Nothing here is from the model. The run was

```
make crossings        # signoff run crossings/tamcolumn_crossings.toml
```

on the sources of commit "Column frames keep gmin 1e-10 with their 4 ns step: seeded images showed the step alone does not hold", the commit of the CI run that the README quotes. It ended with SIGNOFF PASS, 13 of 13 rows met, in about two minutes on 8 cores shared with that CI run. The table below was printed from its values by scripts/crossings_table.py.

| Row | Unit | slow_cold | fast_hot | ff_wcs_hot | ss_bcs_cold | ss_hv_cold | ss_hv_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pixel_pulse_1 | % FS | 0.2861 | 0.07876 | 0.1642 | 0.1871 | 0.1793 | 0.2099 |
| pixel_pulse_128 | % FS | 0.2155 | -0.1122 | 0.07621 | 0.04179 | 0.1092 | 0.1054 |
| pixel_pulse_255 | % FS | 0.2467 | -0.05211 | 0.09336 | 0.09909 | 0.1514 | 0.1646 |
| anode_high | V | 0.001642 | 0.001196 | 0.001196 | 0.001642 | 0.001543 | 0.001797 |
| dac8_monotonic | LSB | 0.01023 | 0.005066 | 0.005065 | 0.01021 | 0.007307 | 0.006315 |
| dac8_linearity | LSB | 0.02007 | 0.01268 | 0.01447 | 0.01881 | 0.01298 | 0.01309 |
| colbuf_range | mV | 0.03255 | 0.04499 | 0.04499 | 0.03255 | 0.03244 | 0.04798 |
| colbuf_settling | ns | 287.8 | 241.8 | 297.3 | 254.9 | 284.1 | 293.6 |
| colbuf_stability | deg | 66.76 | 69.35 | 68.77 | 67.33 | 66.95 | 67.53 |
| rampbuf_range | mV | 0.009179 | 0.01024 | 0.01024 | 0.009179 | 0.00946 | 0.009907 |
| rampbuf_stability | deg | 118.6 | 103.4 | 113.3 | 107.8 | 119.7 | 112.8 |
| sensecomp_decisions | decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| lshv_delay | ns | 1.391 | 1.136 | 1.136 | 1.391 | 1.425 | 1.538 |

The limits are those of the rows of the same names in signoff/tamcolumn.toml and signoff/tamcolumn.limits.toml. anode_high is stated by the specification at 3.0 V, slow and 0 C, and it is held at every crossing. The other rows are working criteria of our own. Each pixel pulse (pixel_pulse_*, in % FS from its ideal width) must lie within the 2% FS window of the column's function row. dac8 must be monotonic, and its INL alone must fit inside the 1.5% FS (3.84 LSB) of the pulse-width INL row. sensecomp must hold every decision until the next 25 MHz clock edge, and lshv must switch both outputs within one 40 ns clock cycle (lshv_delay) so that the sequencer's edges keep their order.

biasgen has no testbench of its own. It sits in every buffer bench (colbuf_follow, colbuf_settle, colbuf_ac, rampbuf_follow and rampbuf_ac), taking the 5 uA bench current, so the buffer rows are its rows as well.

No block stopped working and no row was missed at any crossing. The level shifters are slowest at ss_hv_hot (1.54 ns against at most 40 ns), which confirms that the highest VDD with the lowest VDDL is their weakest point, but the margin is large. Column-buffer settling is slowest at ff_wcs_hot (297 ns). Its phase margin is set by the lighter load, the extracted array, and stays between 66.8 and 69.4 degrees. The ramp buffer, with its output stage at 36 uA, keeps at least 103 degrees.

The whole-column benches (column, column_black, testmode) and the Monte Carlo benches (pixel_mc, colbuf_offset) were not run at the crossings.
