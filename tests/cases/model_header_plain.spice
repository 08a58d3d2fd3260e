* header with no kit models
.param vdd=1.2
