* static band code through 1k, set by each deck through code
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
vbit0 bit0src 0 {bit0*supply}
vbit1 bit1src 0 {bit1*supply}
vbit2 bit2src 0 {bit2*supply}
vbit3 bit3src 0 {bit3*supply}
rbit0 bit0src b0 1k
rbit1 bit1src b1 1k
rbit2 bit2src b2 1k
rbit3 bit3src b3 1k
