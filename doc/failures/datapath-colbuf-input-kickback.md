# colbuf settling limited by its own input charge

With a 100/2 um input pair, the 0 to 255 step settled in 569 ns at tt, against the 600 ns limit. While colbuf slews, the tail follows OUT, and the gate of the switched-off input device (its bulk is the tail) drags the DAC output along with it. The DAC output overshot to 2.17 V and then had to discharge through the tree, and OUT overshot with it. We halved both W and L (50/1 um keeps W/L at 50), which cuts the gate area fourfold. Together with the lower tree resistance, settling is now 263 ns at tt and 288 ns at slow, and the offset sigma rose from 0.9 mV to 1.4 mV.
