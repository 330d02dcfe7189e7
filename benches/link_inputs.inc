* SORLI link bench inputs
* The including deck sets .param code and supplies en_src, txclk_src and txd_src.

* logic inputs through their source resistance
REN en_src en 1k
RTXCLK txclk_src txclk 1k
RTXD txd_src txd 1k
VC0 c0_src 0 {vdd * (code - 2 * floor(code / 2))}
VC1 c1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VC2 c2_src 0 {vdd * floor(code / 4)}
RC0 c0_src c0 10k
RC1 c1_src c1 10k
RC2 c2_src c2 10k

