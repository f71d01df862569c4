* run at ss, 1 V, 125 C, res high, cap high
.option seed=1 
