# Design failures

Each entry gives what failed, its cause and the fix.

## 1. Quiescent-current measure printed twice
The iq bench first computed the worst current with a `.meas ... param=` line. ngspice
evaluated it once after the run and again at the end of the control block, and the second
evaluation failed, so the figure read as missing. The measures now run inside the control
block and the worst is taken with `vecmin` over a composed vector.

## 2. Tone amplitude read 0.26 % low
The first envelope detector interpolated the transient onto a uniform grid. At 2 ps steps a
14 GHz tone has 36 points a period, and linear interpolation cut the peak by 0.26 %. The
amplitude is now a least-squares fit of cosine, sine and offset to the simulator's own time
points, which is exact for a pure tone.
