* Global line drivers of the pixel array

* AZ, EM and ARM: one inverter a phase, each driving 16 pixel gates and 320 um of line
.subckt rowdrv IN INB OUT OUTB VDD VSS
XPO OUT INB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XNO OUT INB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPB OUTB IN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XNB OUTB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends rowdrv

* KICK: VREFL while the kick phase is low, VREFH while it is high
* Transmission gates rather than an inverter, so the step is exactly the reference span.
.subckt kickdrv ON OFF KICK VREFH VREFL VDD VSS
XNH KICK ON VREFH VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPH KICK OFF VREFH VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XNL KICK OFF VREFL VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPL KICK ON VREFL VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends kickdrv
