* run at ff, 1.32 V, 105 C, res bcs, cap bcs, hbt bcs
.end
