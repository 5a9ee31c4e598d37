* ngspice initialization for sky130
*-----------------------------------------------------
* Copy this file to the directory where ngspice is
* run, and rename it to ".spiceinit". 
*-----------------------------------------------------
* assert BSIM compatibility mode with "nf" vs. "W"
set ngbehavior=hsa
* "nomodcheck" speeds up loading time
set ng_nomodcheck

set num_threads=1
