# Open-loop probe wrapped at ss

The loop bench finds its preset from two short open-loop runs of the loop's own transistors. The first measured the line at coarse 0 and coarse 8 (fine 64). At ss (`signoff sim signoff/outquad.toml loop --corner ss`, schematic) it stopped with a coarse step of -14.6 ps on the whole line.

The line error is taken against the nearest rising edge of tap 0. At ss eight coarse codes add about 280 ps to the line, more than half a period at 2.5 GHz, so the line at coarse 8 read as one period short. The probe now uses coarse 0 and coarse 4, which add less than half a period at every corner, and it unwraps a reading that still comes out below the one before it.
