# Cell bench

The cell bench measures the delay cell on transistors. Three dcells are placed in series and driven from a pulse source with 20 ps edges through 1 kohm and a tapdrv, so the first cell sees a tap edge. The third cell is the load of the second. Cell 1 takes its code from ideal sources through its own retime flops, with `load` tied high, and the other cells take the q outputs of the cell before them, as in the line. The per-cell delay is that of the second cell (tap 1 to tap 2), and cell 1 is logged beside it. Run it one corner at a time:

    cd /work/main && signoff sim signoff/outquad.toml cell --corner ss

The bench prints `spare_low_steps`, `spare_high_steps` and `fine_cover_steps` and writes `cell_log.txt` to its run folder, with every coarse delay and step, the rise and fall increment of every fine code, the rise minus fall of every code, and the CPU time and time points of the ngspice run. Each edge is judged on its own: the zero-code delay is the slower edge, the largest coarse step is the largest over both edges, and the fine span is the smaller one. A negative coarse step is reported on stderr and in the log.

## Tap loads

Every tap carries the six loads that the line will give it. The spine root and the detector pins are stood in for until those blocks are in the bench.

| Load | Tap 0 | Taps 1 and 2 |
|---|---|---|
| Cell input | cell 1 | cell 2, cell 3 |
| Local clock buffer | ckbuf | ckbuf inside the cell that drives the tap |
| Divider clock pin | ckbuf | ckbuf |
| Spine root | ckbuf behind 20 ohm and 1 fF | ckbuf behind 20 ohm and 1 fF |
| Detector ref and clk pins | a ckbuf each | a ckbuf each |

## Run structure

One transient at 2.0 GHz (or `$SIGNOFF_FCLK`) steps through 40 codes: fine 0, 16, 64, 112 and 127 at coarse 0, coarse 1 to 31 at fine 0, then fine 16, 64, 112 and 127 at coarse 31. A code is set up just after the falling edge of the input, so cell 1 loads it at the falling edge of tap 1 and both cells hold it for the next rising edge. A long code can still hold an edge when the next code loads, so codes from coarse 11 up are held two periods and only the second one is measured. At every measured edge the bench reads the retimed code of both cells back from their q outputs, and a wrong code stops it.

The dcell has no unique operating point, so the run starts with `uic` and a 40 ps supply ramp. It uses trap integration with a 2.5 ps maximum step and `abstol=1e-10 vntol=1e-5`, which halves the Newton iterations a step against the defaults with a change in delay of 0.03 ps in a one-cell check. With a 3 ps maximum step the ff run aborted at 1.2 ns with a time step too small.

## Results

All figures are from the schematic, each from `signoff sim signoff/outquad.toml cell` at the corner named.

| Figure | tt | ss | ff |
|---|---|---|---|
| Zero-code delay (ps) | 58.9 | 75.7 | 49.6 |
| Mean coarse step, (d(31,0) - d(0,0)) / 31, rise (ps) | 6.79 | 8.94 | 5.59 |
| Smallest and largest coarse step (ps) | 4.36, 7.51 | 5.72, 9.82 | 4.35, 6.41 |
| Fine span at coarse 0, rise and fall (ps) | 26.7, 28.8 | 28.0, 32.6 | 28.8, 28.9 |
| Fine LSB, largest span / 127 (ps) | 0.23 | 0.26 | 0.23 |
| Longest code d(31,127) (ps) | 295.8 | 380.6 | 252.8 |
| Rise minus fall over all codes (ps) | -4.10 to 0.91 | -4.43 to 2.23 | -4.33 to 1.74 |
| spare_low_steps | 5.47 | 2.47 | 7.87 |
| spare_high_steps | 22.7 | 26.0 | 19.9 |
| fine_cover_steps | 3.52 | 2.84 | 4.49 |
| CPU (s) and time points | 500, 15,187 | 464, 15,179 | 544, 15,198 |

The smallest step is always the one from 15 to 16, where four segments leave the path and one enters, each adding 0.4 ps (ff) to 0.9 ps (ss) to its units in a fit of the 32 coarse delays.

## Open points

The rise minus fall reaches 4.4 ps a cell at the ends of the fine code and 2 to 4 ps at long coarse codes, against the 0.3 ps a cell in the duty budget. Around the lock codes it is -0.5 to 0.9 ps at coarse 5 to 10 and fine 0, and the fine code from 16 to 112 adds up to -1.9 ps at tt, -4.2 ps at ss and 0.4 ps at ff, because the fine stage's driver and plate drivers share their pmos-to-nmos ratio with no other stage. The fine span is 3.5 to 4.5 largest steps at tt and ff, over the 2.2 to 3 aimed for, because the span hardly moves with the corner while the step does. A multiplexer takes about 10.6 ps at ss against its 9 ps target, and the zero-code delay still meets its budget. The ff and tt runs take 8 to 9 CPU minutes.
