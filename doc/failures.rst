Design failures
===============

Each failure met during design is kept here with its cause and its fix.

Loop bench
----------

Stand-in PFD reset held for good
   The first behavioural PFD never raised up or dn. Cause: the AND of the two flip-flops was inverted before it reached their resets, so both were held in reset. Fix: the delayed AND drives the resets directly.

Time step too small at the PFD reset
   The stand-in loop stopped with "timestep too small" at the first PFD reset. Cause: the digital-to-analog bridges drove nodes with no capacitance, and the pump's current followed them. Fix: the stand-ins load their outputs with the input capacitance of the next stage (10 fF), as the real blocks do.

Headerless waveform files misread
   The measurement module first read files without a header by their column count, which cannot tell two waveform pairs from three single-scale vectors. Fix: single-scale files are read only with their header.

VCO count off by one at the window edge
   Counting VCO edges between the first and last reference edge of the lock window let a VCO edge that sits on a reference edge jitter in or out. Fix: the count window starts half a VCO period before the VCO edge nearest the first reference edge.
