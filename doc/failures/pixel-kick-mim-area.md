# Pixel: the kick capacitor was under the MIM area minimum

The schematic drew Ck as a 1.14 x 1.14 um cap_cmim, the smallest side the MIM rules allow. The first DRC of the pixel layout failed MIM.f, which asks for at least 1.30 um2 per MIM device, and 1.14 x 1.14 um is 1.2996 um2. Ck is now 1.14 x 1.15 um (1.311 um2, 2.15 fF) in both the schematic and the layout, which moves the kick pedestal from 46.55 mV to 46.94 mV. A square of 1.145 um would put the plate edges off the 5 nm grid once the kit's generator centres it.

The kit's cap_cmim generator insets its TopVia1 area by 0.2 um, which at this size leaves no room for the via, so the layout draws Ck with that inset set to zero and gets one via with 0.36 um of MIM around it.
