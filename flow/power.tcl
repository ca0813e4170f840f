# Power of the routed sequencer at typical, with the switching activity of a normal frame
read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
read_vcd -scope tamseq_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation
report_power
