* run at fs, 1.08 V, 105 C
.end
