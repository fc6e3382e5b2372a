* ------------------------------------------------------------------------------
* held_code.sp    Regulation with a trim code held by the testbench
* ------------------------------------------------------------------------------
* Drives cal low, ready high and the trim bits of .param code as the controller
* would after calibration, each through 1 kOhm, so the loop closes with no logic
* in the run.

.param code  = 32
.param vtrim = {vdd}

vcal    calsrc  0  0
rcal    calsrc  cal    1k
vready  readysrc  0  {vtrim}
rready  readysrc  ready  1k
vtrim5  t5src   0  {vtrim*(floor(code/32) - 2*floor(code/64))}
rtrim5  t5src   trim5  1k
vtrim4  t4src   0  {vtrim*(floor(code/16) - 2*floor(code/32))}
rtrim4  t4src   trim4  1k
vtrim3  t3src   0  {vtrim*(floor(code/8)  - 2*floor(code/16))}
rtrim3  t3src   trim3  1k
vtrim2  t2src   0  {vtrim*(floor(code/4)  - 2*floor(code/8))}
rtrim2  t2src   trim2  1k
vtrim1  t1src   0  {vtrim*(floor(code/2)  - 2*floor(code/4))}
rtrim1  t1src   trim1  1k
vtrim0  t0src   0  {vtrim*(code - 2*floor(code/2))}
rtrim0  t0src   trim0  1k
