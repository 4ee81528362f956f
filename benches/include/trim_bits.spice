* trim code to pin levels: bit k of a code
.func bit(value, k) {floor(value/pow(2,k)) - 2*floor(value/pow(2,k+1))}
