# Pixel layout: devices with one gate contact sat off their rows

The pixel's devices take their gate contact on one side only, towards the channel where the gate is wired. The first layout placed each generated device by its cell origin, and DRC found 59 Metal1 spacing errors and overlapping contacts between chained devices. The kit's MOS generator centres the device on its bounding box, so with the poly contact on one side the channel sits 0.115 um away from the origin (for w = 0.3 um), and the added gate pads and vias landed beside the generator's own pads instead of on them. The layout script now measures the channel of each generated cell and places the cell by that point.
