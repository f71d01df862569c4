* run at tt, 1 V, 27 C
.option seed=3 
