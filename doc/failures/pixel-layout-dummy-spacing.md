# Pixel layout: dummy gates too close to the wider switch diffusion

Each auto-zero dummy shares a diffusion contact with its switch, and the switches are wider (0.6 um for the X side, 0.45 um for the Y side) than the 0.3 um dummies. At the generator's usual 0.19 um from gate to contact centre, the wider diffusion came within 0.065 um of the dummy gate (Gat.d asks for 0.07 um), and on the X side the switch's taller contact pad came within 0.15 um of the dummy's gate pad. The dummies are now drawn with 0.22 um (Y side) and 0.27 um (X side) from gate to contact, so they still sit beside their switches on the shared contact.
