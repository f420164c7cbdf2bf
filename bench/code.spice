* ----------------------------------------------------------------------
* code.spice
* Static DAC code that follows the supply
* ----------------------------------------------------------------------

.param code = 64

ecode0   CODESOURCE0 0 VDD 0 {floor(code / 1 ) - 2 * floor(code / 2  )}
ecode1   CODESOURCE1 0 VDD 0 {floor(code / 2 ) - 2 * floor(code / 4  )}
ecode2   CODESOURCE2 0 VDD 0 {floor(code / 4 ) - 2 * floor(code / 8  )}
ecode3   CODESOURCE3 0 VDD 0 {floor(code / 8 ) - 2 * floor(code / 16 )}
ecode4   CODESOURCE4 0 VDD 0 {floor(code / 16) - 2 * floor(code / 32 )}
ecode5   CODESOURCE5 0 VDD 0 {floor(code / 32) - 2 * floor(code / 64 )}
ecode6   CODESOURCE6 0 VDD 0 {floor(code / 64) - 2 * floor(code / 128)}
rcode0   CODESOURCE0 CODE0 1k
rcode1   CODESOURCE1 CODE1 1k
rcode2   CODESOURCE2 CODE2 1k
rcode3   CODESOURCE3 CODE3 1k
rcode4   CODESOURCE4 CODE4 1k
rcode5   CODESOURCE5 CODE5 1k
rcode6   CODESOURCE6 CODE6 1k
