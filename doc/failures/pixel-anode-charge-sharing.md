# Pixel: anode load cleared the output latch

The first output stage passed the latch node CLRB to the anode through a transmission gate opened by EM. With the 0.3 pF bench capacitance that stands in for the OLED before deposition, CLRB shared its charge with the anode as soon as EM rose, the latch read that as a fall of Y and cleared itself, and no anode rose above 0.12 V. The OLED model hid the fault because its 825 kohm series resistance isolates most of its capacitance. The anode is now driven by an inverter behind NAND(EM, CLRB), so the latch only sees gate loads, and the sixteen-pixel frame gives the same pulse widths into either load.
