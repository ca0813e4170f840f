# Pixel layout: X coupled to the anode of the pixel above

The first extraction of the sixteen-pixel array gave each storage node X 0.047 fF to the anode of the pixel above, 0.066 fF to its own anode, and up to 0.017 fF to the P, CLR, CLRB, SEL and X nets of the pixel above. A 3.3 V edge of the neighbour's anode moved X by about 2.7 mV, a 0.23% FS error that follows the neighbour's code.

Magic's extraction style for the kit carries fringe up to 8 um from an edge. It stops the fringe only at the nearest shape on the edge's own layer, or where another layer covers the far shape. Three things let it reach X:

- Cc's Metal5 plate ended 1 um below the cell edge with nothing beside it, so its top edge reached the electrode, the anode pad and the Metal3 lines of the pixel above.
- The Metal5 strip to Ck and the rim of Ck's plate lay in the gap between P's and KICK's TopMetal1, under the cut in the electrode, so the edges of both pixels' electrodes reached them from above.
- Magic adds a fringe that no shield removes to a cut that lies flush with the edge of its metal. On X these were the 0.2 um Via1 on 0.2 um Metal2 and the generator's Metal1 on the inverter gate contacts, about 2 aF each to the anode. The anode's own TopVia2, flush with the electrode's lower edge, gave 8 aF to the Ck plate of the pixel below.

The layout now keeps every part of X covered and fenced. KICK's TopMetal1 covers the whole Ck plate, and X crosses the gap between the two top plates on Metal4, under a VSS moat on Metal5 and over VSS Metal3. The moat also runs along the cell's top edge and around Ck, so every edge of an X plate that no top plate overhangs faces VSS on its own layer. P's TopMetal1 now spreads over the pixel as far as the anode pad and KICK allow. Every cut on X has metal past its edges, and the anode's TopVia2 sits 0.1 um above the electrode's edge.

From `signoff extract signoff/pixel_array.toml pixel_array` (wiring only, the two MIMs add 54.96 fF and 2.15 fF):

| X of pixel 7, extracted | before (fF) | after (fF) |
| --- | --- | --- |
| to the anode above | 0.0474 | 0 |
| to its own anode | 0.0663 | 0 |
| to any net of another pixel, largest | 0.0171 | 0 |
| to VSS | 8.459 | 10.954 |
| to KICK | 0.247 | 0.331 |
| wiring, total | 14.51 | 16.80 |

Every X in the array, the top one included, now has the same extracted wiring. The added 0.084 fF to KICK moves the kick pedestal by about 1.8 mV, the same for every pixel.

The own anode's 0.066 fF had been pulling every trip early. The anode rises at EM, which lifted X by the equivalent of 4 mV of ramp, or 0.33% FS. The anode above did the same whenever its code was higher. With both gone, every pulse of the array bench is 0.2% to 0.7% FS longer, and the spread between rows is smaller. The rows before come from the same decks run on the earlier extraction.

| array_row, width error (% FS) | tt | slow | fast |
| --- | --- | --- | --- |
| before, rows 0 to 15 | 0.42 to 0.97 | 0.56 to 0.97 | 0.33 to 1.00 |
| after, rows 0 to 15 | 0.93 to 1.22 | 0.94 to 1.16 | 0.94 to 1.35 |

Row 15 (code 200) is still 0.1% to 0.3% FS longer than rows of similar code, but not because of X's wiring. AZ is global, so every later row write closes the AZ switch of the rows already written and drives their MID to Y (2.6 V at tt). The last row written keeps MID at 1.9 V, and MID reaches X through the open X-side switch.
