* LO2 switch replica for the threshold
* Its size follows the LO2 switches in the core, and it is biased like an on
* switch (gate low, well at its source, 0.2 V across it). Under mismatch it
* draws its own sample, not a switch's.
xrep repd 0 reps reps sg13_lv_pmos w=40u l=0.13u ng=10
vreps reps 0 {vdd-0.45}
vrepd repd 0 {vdd-0.65}
