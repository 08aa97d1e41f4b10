* Stimulus read in place
Vin vin 0 0.9
