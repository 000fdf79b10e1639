* ==============================================================================
* model_header.spice  supply, input level and temperature of the model tests
* ==============================================================================

.param vdd=1.2 vcm=0.75
.temp 27
