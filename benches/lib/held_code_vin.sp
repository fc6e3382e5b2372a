* ------------------------------------------------------------------------------
* held_code_vin.sp    Regulation with a trim code held, logic levels on vin
* ------------------------------------------------------------------------------
* As held_code.sp, for benches whose supply moves: cal low, ready high and the
* trim bits of .param code follow vin, as the controller's outputs on the vin
* domain do, each through 1 kOhm.

.param code  = 32

vcal    calsrc  0  0
rcal    calsrc  cal    1k
eready  readysrc  0  vin 0  1
rready  readysrc  ready  1k
etrim5  t5src   0  vin 0  {floor(code/32) - 2*floor(code/64)}
rtrim5  t5src   trim5  1k
etrim4  t4src   0  vin 0  {floor(code/16) - 2*floor(code/32)}
rtrim4  t4src   trim4  1k
etrim3  t3src   0  vin 0  {floor(code/8)  - 2*floor(code/16)}
rtrim3  t3src   trim3  1k
etrim2  t2src   0  vin 0  {floor(code/4)  - 2*floor(code/8)}
rtrim2  t2src   trim2  1k
etrim1  t1src   0  vin 0  {floor(code/2)  - 2*floor(code/4)}
rtrim1  t1src   trim1  1k
etrim0  t0src   0  vin 0  {code - 2*floor(code/2)}
rtrim0  t0src   trim0  1k
