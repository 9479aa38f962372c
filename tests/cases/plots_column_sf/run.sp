* run at sf, 1.08 V, 105 C
.end
