* run at ff, 1 V, 125 C, res low, cap low
.option seed=3 
