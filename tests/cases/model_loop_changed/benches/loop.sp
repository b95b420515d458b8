* Ridcav loop gain with its case set another way

.param phase=2 cx=100f code=0
.include fixture.spice
