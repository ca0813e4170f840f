anode high level while sourcing 100 nA

.include benches/parts/frame.spice

* Code 255 keeps the anode high from EM at 17 us to about 57 us.
.param vdata={vrefl + 255 * lsb}

V_vdd vdd 0 {vdd}
X_pixel data ramp sense kick wr wrb sel selb az azb em armb anode vdd 0 pixel

* loads
I_load anode 0 100n
C_sense sense 0 100f

.control
set num_threads=1
save anode vdd
tran 10n 30u
meas tran anode_level find v(anode) at=30u
meas tran supply_level find v(vdd) at=30u
let vdrop_v = supply_level - anode_level
echo "vdrop_v = $&vdrop_v"
.endc
.end
