* tamcolumn: one column of the backplane (written by scripts/gen_tamcolumn.py)

.include spice/tamseq_bridges.spice
.include spice/rowdrv.spice
.include spice/pixel_array.spice

.subckt tamcolumn VDD VDDL VSS VREFH VREFL RAMP_IN IBIAS CLK RST_N FRAME TEST DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 ANODE0 ANODE1 ANODE2 ANODE3 ANODE4 ANODE5 ANODE6 ANODE7 ANODE8 ANODE9 ANODE10 ANODE11 ANODE12 ANODE13 ANODE14 ANODE15 FLAGS0 FLAGS1 FLAGS2 FLAGS3 FLAGS4 FLAGS5 FLAGS6 FLAGS7 FLAGS8 FLAGS9 FLAGS10 FLAGS11 FLAGS12 FLAGS13 FLAGS14 FLAGS15 DONE

* sequencer inputs
a_inputs [CMP_OUT DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 TEST FRAME RST_N CLK]
+ [d_cmp_out d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_test d_frame d_rst_n d_clk] tam_adc

* sequencer, run by Icarus through d_cosim (model tam_sequencer in the deck)
a_sequencer [d_cmp_out d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_test d_frame d_rst_n d_clk]
+ [d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_wr15 d_wr14 d_wr13 d_wr12 d_wr11 d_wr10 d_wr9 d_wr8 d_wr7 d_wr6 d_wr5 d_wr4 d_wr3 d_wr2 d_wr1 d_wr0
+ d_arm d_kick d_done d_flags15 d_flags14 d_flags13 d_flags12 d_flags11 d_flags10 d_flags9 d_flags8 d_flags7 d_flags6 d_flags5 d_flags4 d_flags3 d_flags2 d_flags1 d_flags0 d_cmp_clk d_em d_az d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] tam_sequencer

* sequencer outputs
* The 2k resistors stand for the output resistance of the logic's last gates.
a_outputs [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_wr0 d_wr1 d_wr2 d_wr3 d_wr4 d_wr5 d_wr6 d_wr7 d_wr8 d_wr9 d_wr10 d_wr11 d_wr12 d_wr13 d_wr14 d_wr15 d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15 d_az d_em d_kick d_arm d_cmp_clk]
+ [q_code0 q_code1 q_code2 q_code3 q_code4 q_code5 q_code6 q_code7 q_wr0 q_wr1 q_wr2 q_wr3 q_wr4 q_wr5 q_wr6 q_wr7 q_wr8 q_wr9 q_wr10 q_wr11 q_wr12 q_wr13 q_wr14 q_wr15 q_sel0 q_sel1 q_sel2 q_sel3 q_sel4 q_sel5 q_sel6 q_sel7 q_sel8 q_sel9 q_sel10 q_sel11 q_sel12 q_sel13 q_sel14 q_sel15 q_az q_em q_kick q_arm q_cmp_clk] tam_dac
R_code0 q_code0 l_code0 2k
R_code1 q_code1 l_code1 2k
R_code2 q_code2 l_code2 2k
R_code3 q_code3 l_code3 2k
R_code4 q_code4 l_code4 2k
R_code5 q_code5 l_code5 2k
R_code6 q_code6 l_code6 2k
R_code7 q_code7 l_code7 2k
R_wr0 q_wr0 l_wr0 2k
R_wr1 q_wr1 l_wr1 2k
R_wr2 q_wr2 l_wr2 2k
R_wr3 q_wr3 l_wr3 2k
R_wr4 q_wr4 l_wr4 2k
R_wr5 q_wr5 l_wr5 2k
R_wr6 q_wr6 l_wr6 2k
R_wr7 q_wr7 l_wr7 2k
R_wr8 q_wr8 l_wr8 2k
R_wr9 q_wr9 l_wr9 2k
R_wr10 q_wr10 l_wr10 2k
R_wr11 q_wr11 l_wr11 2k
R_wr12 q_wr12 l_wr12 2k
R_wr13 q_wr13 l_wr13 2k
R_wr14 q_wr14 l_wr14 2k
R_wr15 q_wr15 l_wr15 2k
R_sel0 q_sel0 l_sel0 2k
R_sel1 q_sel1 l_sel1 2k
R_sel2 q_sel2 l_sel2 2k
R_sel3 q_sel3 l_sel3 2k
R_sel4 q_sel4 l_sel4 2k
R_sel5 q_sel5 l_sel5 2k
R_sel6 q_sel6 l_sel6 2k
R_sel7 q_sel7 l_sel7 2k
R_sel8 q_sel8 l_sel8 2k
R_sel9 q_sel9 l_sel9 2k
R_sel10 q_sel10 l_sel10 2k
R_sel11 q_sel11 l_sel11 2k
R_sel12 q_sel12 l_sel12 2k
R_sel13 q_sel13 l_sel13 2k
R_sel14 q_sel14 l_sel14 2k
R_sel15 q_sel15 l_sel15 2k
R_az q_az l_az 2k
R_em q_em l_em 2k
R_kick q_kick l_kick 2k
R_arm q_arm l_arm 2k
R_cmp_clk q_cmp_clk l_cmp_clk 2k
a_flags [d_flags0 d_flags1 d_flags2 d_flags3 d_flags4 d_flags5 d_flags6 d_flags7 d_flags8 d_flags9 d_flags10 d_flags11 d_flags12 d_flags13 d_flags14 d_flags15 d_done]
+ [FLAGS0 FLAGS1 FLAGS2 FLAGS3 FLAGS4 FLAGS5 FLAGS6 FLAGS7 FLAGS8 FLAGS9 FLAGS10 FLAGS11 FLAGS12 FLAGS13 FLAGS14 FLAGS15 DONE] tam_dac

* level shifters
X_shift_code0 l_code0 B0 BB0 VDDL VDD VSS lshv
X_shift_code1 l_code1 B1 BB1 VDDL VDD VSS lshv
X_shift_code2 l_code2 B2 BB2 VDDL VDD VSS lshv
X_shift_code3 l_code3 B3 BB3 VDDL VDD VSS lshv
X_shift_code4 l_code4 B4 BB4 VDDL VDD VSS lshv
X_shift_code5 l_code5 B5 BB5 VDDL VDD VSS lshv
X_shift_code6 l_code6 B6 BB6 VDDL VDD VSS lshv
X_shift_code7 l_code7 B7 BB7 VDDL VDD VSS lshv
X_shift_wr0 l_wr0 WR0 WRB0 VDDL VDD VSS lshv
X_shift_wr1 l_wr1 WR1 WRB1 VDDL VDD VSS lshv
X_shift_wr2 l_wr2 WR2 WRB2 VDDL VDD VSS lshv
X_shift_wr3 l_wr3 WR3 WRB3 VDDL VDD VSS lshv
X_shift_wr4 l_wr4 WR4 WRB4 VDDL VDD VSS lshv
X_shift_wr5 l_wr5 WR5 WRB5 VDDL VDD VSS lshv
X_shift_wr6 l_wr6 WR6 WRB6 VDDL VDD VSS lshv
X_shift_wr7 l_wr7 WR7 WRB7 VDDL VDD VSS lshv
X_shift_wr8 l_wr8 WR8 WRB8 VDDL VDD VSS lshv
X_shift_wr9 l_wr9 WR9 WRB9 VDDL VDD VSS lshv
X_shift_wr10 l_wr10 WR10 WRB10 VDDL VDD VSS lshv
X_shift_wr11 l_wr11 WR11 WRB11 VDDL VDD VSS lshv
X_shift_wr12 l_wr12 WR12 WRB12 VDDL VDD VSS lshv
X_shift_wr13 l_wr13 WR13 WRB13 VDDL VDD VSS lshv
X_shift_wr14 l_wr14 WR14 WRB14 VDDL VDD VSS lshv
X_shift_wr15 l_wr15 WR15 WRB15 VDDL VDD VSS lshv
X_shift_sel0 l_sel0 SEL0 SELB0 VDDL VDD VSS lshv
X_shift_sel1 l_sel1 SEL1 SELB1 VDDL VDD VSS lshv
X_shift_sel2 l_sel2 SEL2 SELB2 VDDL VDD VSS lshv
X_shift_sel3 l_sel3 SEL3 SELB3 VDDL VDD VSS lshv
X_shift_sel4 l_sel4 SEL4 SELB4 VDDL VDD VSS lshv
X_shift_sel5 l_sel5 SEL5 SELB5 VDDL VDD VSS lshv
X_shift_sel6 l_sel6 SEL6 SELB6 VDDL VDD VSS lshv
X_shift_sel7 l_sel7 SEL7 SELB7 VDDL VDD VSS lshv
X_shift_sel8 l_sel8 SEL8 SELB8 VDDL VDD VSS lshv
X_shift_sel9 l_sel9 SEL9 SELB9 VDDL VDD VSS lshv
X_shift_sel10 l_sel10 SEL10 SELB10 VDDL VDD VSS lshv
X_shift_sel11 l_sel11 SEL11 SELB11 VDDL VDD VSS lshv
X_shift_sel12 l_sel12 SEL12 SELB12 VDDL VDD VSS lshv
X_shift_sel13 l_sel13 SEL13 SELB13 VDDL VDD VSS lshv
X_shift_sel14 l_sel14 SEL14 SELB14 VDDL VDD VSS lshv
X_shift_sel15 l_sel15 SEL15 SELB15 VDDL VDD VSS lshv
X_shift_az l_az az_shifted azb_shifted VDDL VDD VSS lshv
X_shift_em l_em em_shifted emb_shifted VDDL VDD VSS lshv
X_shift_kick l_kick kick_shifted kickb_shifted VDDL VDD VSS lshv
X_shift_arm l_arm arm_shifted armb_shifted VDDL VDD VSS lshv

* global line drivers
X_drive_az az_shifted azb_shifted AZ AZB VDD VSS rowdrv
* EMB has no load, because the pixels' latches are armed by ARMB
X_drive_em em_shifted emb_shifted EM EMB VDD VSS rowdrv
X_drive_arm arm_shifted armb_shifted ARM ARMB VDD VSS rowdrv
X_kick kick_shifted kickb_shifted KICK VREFH VREFL VDD VSS kickdrv

* bias, data path and ramp
X_bias IBIAS NBIAS_DATA NBIAS_RAMP VDD VSS biasgen
X_dac VREFH VREFL B7 B6 B5 B4 B3 B2 B1 B0 BB7 BB6 BB5 BB4 BB3 BB2 BB1 BB0
+ DAC_OUT VDD VSS dac8
X_colbuf DAC_OUT DATA NBIAS_DATA VDD VSS colbuf
X_rampbuf RAMP_IN RAMP NBIAS_RAMP VDD VSS rampbuf

* pixels
X_pixels DATA RAMP SENSE KICK WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ WRB0 WRB1 WRB2 WRB3 WRB4 WRB5 WRB6 WRB7 WRB8 WRB9 WRB10 WRB11 WRB12 WRB13 WRB14 WRB15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ AZ AZB EM ARMB ANODE0 ANODE1 ANODE2 ANODE3 ANODE4 ANODE5 ANODE6 ANODE7 ANODE8 ANODE9 ANODE10 ANODE11 ANODE12 ANODE13 ANODE14 ANODE15 VDD VSS pixel_array

* test-mode sense
X_sense SENSE l_cmp_clk CMP_OUT VDD VDDL VSS sensecomp

.ends tamcolumn
