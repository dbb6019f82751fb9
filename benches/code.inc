* trim pin levels from the code, trim3 the most significant bit
.param code=8
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
