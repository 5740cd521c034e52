* committed trim code
.param trim_code = 3
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4)}
