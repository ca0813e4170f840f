* Sixteen pixels on one data, ramp, sense and kick line

.subckt pixel_array DATA RAMP SENSE KICK
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 WR8 WR9 WR10 WR11 WR12 WR13 WR14 WR15
+ WRB0 WRB1 WRB2 WRB3 WRB4 WRB5 WRB6 WRB7 WRB8 WRB9 WRB10 WRB11 WRB12 WRB13 WRB14 WRB15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ AZ AZB EM ARMB
+ ANODE0 ANODE1 ANODE2 ANODE3 ANODE4 ANODE5 ANODE6 ANODE7 ANODE8 ANODE9 ANODE10 ANODE11 ANODE12 ANODE13 ANODE14 ANODE15
+ VDD VSS

* pixels
X_pixel0 DATA RAMP SENSE KICK WR0 WRB0 SEL0 SELB0 AZ AZB EM ARMB ANODE0 VDD VSS pixel
X_pixel1 DATA RAMP SENSE KICK WR1 WRB1 SEL1 SELB1 AZ AZB EM ARMB ANODE1 VDD VSS pixel
X_pixel2 DATA RAMP SENSE KICK WR2 WRB2 SEL2 SELB2 AZ AZB EM ARMB ANODE2 VDD VSS pixel
X_pixel3 DATA RAMP SENSE KICK WR3 WRB3 SEL3 SELB3 AZ AZB EM ARMB ANODE3 VDD VSS pixel
X_pixel4 DATA RAMP SENSE KICK WR4 WRB4 SEL4 SELB4 AZ AZB EM ARMB ANODE4 VDD VSS pixel
X_pixel5 DATA RAMP SENSE KICK WR5 WRB5 SEL5 SELB5 AZ AZB EM ARMB ANODE5 VDD VSS pixel
X_pixel6 DATA RAMP SENSE KICK WR6 WRB6 SEL6 SELB6 AZ AZB EM ARMB ANODE6 VDD VSS pixel
X_pixel7 DATA RAMP SENSE KICK WR7 WRB7 SEL7 SELB7 AZ AZB EM ARMB ANODE7 VDD VSS pixel
X_pixel8 DATA RAMP SENSE KICK WR8 WRB8 SEL8 SELB8 AZ AZB EM ARMB ANODE8 VDD VSS pixel
X_pixel9 DATA RAMP SENSE KICK WR9 WRB9 SEL9 SELB9 AZ AZB EM ARMB ANODE9 VDD VSS pixel
X_pixel10 DATA RAMP SENSE KICK WR10 WRB10 SEL10 SELB10 AZ AZB EM ARMB ANODE10 VDD VSS pixel
X_pixel11 DATA RAMP SENSE KICK WR11 WRB11 SEL11 SELB11 AZ AZB EM ARMB ANODE11 VDD VSS pixel
X_pixel12 DATA RAMP SENSE KICK WR12 WRB12 SEL12 SELB12 AZ AZB EM ARMB ANODE12 VDD VSS pixel
X_pixel13 DATA RAMP SENSE KICK WR13 WRB13 SEL13 SELB13 AZ AZB EM ARMB ANODE13 VDD VSS pixel
X_pixel14 DATA RAMP SENSE KICK WR14 WRB14 SEL14 SELB14 AZ AZB EM ARMB ANODE14 VDD VSS pixel
X_pixel15 DATA RAMP SENSE KICK WR15 WRB15 SEL15 SELB15 AZ AZB EM ARMB ANODE15 VDD VSS pixel

.ends pixel_array
