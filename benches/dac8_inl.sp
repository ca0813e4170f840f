dac8 static linearity over all 256 codes

* supplies and references through the bench impedance
vdd vdd 0 {vdd}
vrefh refh_source 0 2.0
rrefh refh_source vrefh 50
vrefl refl_source 0 0.8
rrefl refl_source vrefl 50

* code as a swept voltage, bits at VDD level through 50 ohm
vcode code 0 0
bbit0 bit0_source 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bbar0 bar0_source 0 v = {vdd} - v(bit0_source)
rbit0 bit0_source b0 50
rbar0 bar0_source bb0 50
bbit1 bit1_source 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbar1 bar1_source 0 v = {vdd} - v(bit1_source)
rbit1 bit1_source b1 50
rbar1 bar1_source bb1 50
bbit2 bit2_source 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbar2 bar2_source 0 v = {vdd} - v(bit2_source)
rbit2 bit2_source b2 50
rbar2 bar2_source bb2 50
bbit3 bit3_source 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bbar3 bar3_source 0 v = {vdd} - v(bit3_source)
rbit3 bit3_source b3 50
rbar3 bar3_source bb3 50
bbit4 bit4_source 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bbar4 bar4_source 0 v = {vdd} - v(bit4_source)
rbit4 bit4_source b4 50
rbar4 bar4_source bb4 50
bbit5 bit5_source 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bbar5 bar5_source 0 v = {vdd} - v(bit5_source)
rbit5 bit5_source b5 50
rbar5 bar5_source bb5 50
bbit6 bit6_source 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bbar6 bar6_source 0 v = {vdd} - v(bit6_source)
rbit6 bit6_source b6 50
rbar6 bar6_source bb6 50
bbit7 bit7_source 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bbar7 bar7_source 0 v = {vdd} - v(bit7_source)
rbit7 bit7_source b7 50
rbar7 bar7_source bb7 50

xdac vrefh vrefl b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 out vdd 0 dac8

.control
set num_threads=1
save v(code) v(out) v(vrefh) v(vrefl)
dc vcode 0 255 1
let lsb = 1.2 / 256
let code_axis = v(code)
let gain_lsb = (v(out)[255] - v(out)[0]) / 255

* endpoint and absolute linearity
let inl = (v(out) - v(out)[0] - gain_lsb * code_axis) / gain_lsb
let absolute = (v(out) - 0.8 - lsb * code_axis) / lsb
let step = v(out)[1,255] - v(out)[0,254]
let dnl = step / gain_lsb - 1
let inl_max_lsb = vecmax(abs(inl))
let dnl_max_lsb = vecmax(abs(dnl))
let abs_max_lsb = vecmax(abs(absolute))

* single codes
let out_code0_v = v(out)[0]
let out_code1_v = v(out)[1]
let out_code127_v = v(out)[127]
let out_code128_v = v(out)[128]
let out_code254_v = v(out)[254]
let out_code255_v = v(out)[255]
let inl_code1_lsb = inl[1]
let inl_code127_lsb = inl[127]
let inl_code128_lsb = inl[128]
let inl_code254_lsb = inl[254]
let abs_code0_lsb = absolute[0]
let abs_code255_lsb = absolute[255]
print out_code0_v out_code1_v out_code127_v out_code128_v out_code254_v out_code255_v
print inl_code1_lsb inl_code127_lsb inl_code128_lsb inl_code254_lsb abs_code0_lsb abs_code255_lsb
print inl_max_lsb dnl_max_lsb abs_max_lsb
.endc

.end
