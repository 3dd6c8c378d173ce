* Pin levels of a trim code (0..31): TRIM4..TRIM0 = code XOR 16, as 0 or 1
* (bit 4 is inverted inside the divider, so code 16 is all-zero pins).
* Needs .param code before it.
.param pin4={1 - floor(code/16)}
.param pin3={floor(code/8) - 2*floor(code/16)}
.param pin2={floor(code/4) - 2*floor(code/8)}
.param pin1={floor(code/2) - 2*floor(code/4)}
.param pin0={code - 2*floor(code/2)}
