# Open-loop probe wrapped at ss

The loop bench once found its preset from short open-loop runs of the whole line. The first measured the line at coarse 0 and coarse 8 (fine 64). At ss (`signoff sim signoff/outquad.toml loop --corner ss`, schematic) it stopped with a coarse step of -14.6 ps on the whole line.

The line error was taken against the nearest rising edge of tap 0. At ss eight coarse codes add about 280 ps to the line, more than half a period at 2.5 GHz, so the line at coarse 8 read as one period short. The probe then used coarse 0 and coarse 4 and unwrapped a reading below the one before it.

The probe is now the receiver and two cells, and each cell's delay is read from its own input edge to its output edge. A cell stays below half a period at every code the probe uses, so no reading can wrap.
