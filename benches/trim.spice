* ============================================================================
* trim.spice    trim codes of the sinks, nominal set
* ============================================================================

* Code 32 is each sink's nominal current. These codes have not been searched
* yet: they are the nominal set, held at every corner and sample.
.param code_d1 = 32
.param code_d2 = 32
.param code_a  = 32
.param code_b  = 32
.param code_c  = 32

Vtrim_d1_0  trim_d1_0  0  {vdd * (floor(code_d1 / 1) - 2 * floor(code_d1 / 2))}
Vtrim_d1_1  trim_d1_1  0  {vdd * (floor(code_d1 / 2) - 2 * floor(code_d1 / 4))}
Vtrim_d1_2  trim_d1_2  0  {vdd * (floor(code_d1 / 4) - 2 * floor(code_d1 / 8))}
Vtrim_d1_3  trim_d1_3  0  {vdd * (floor(code_d1 / 8) - 2 * floor(code_d1 / 16))}
Vtrim_d1_4  trim_d1_4  0  {vdd * (floor(code_d1 / 16) - 2 * floor(code_d1 / 32))}
Vtrim_d1_5  trim_d1_5  0  {vdd * (floor(code_d1 / 32) - 2 * floor(code_d1 / 64))}
Vtrim_d2_0  trim_d2_0  0  {vdd * (floor(code_d2 / 1) - 2 * floor(code_d2 / 2))}
Vtrim_d2_1  trim_d2_1  0  {vdd * (floor(code_d2 / 2) - 2 * floor(code_d2 / 4))}
Vtrim_d2_2  trim_d2_2  0  {vdd * (floor(code_d2 / 4) - 2 * floor(code_d2 / 8))}
Vtrim_d2_3  trim_d2_3  0  {vdd * (floor(code_d2 / 8) - 2 * floor(code_d2 / 16))}
Vtrim_d2_4  trim_d2_4  0  {vdd * (floor(code_d2 / 16) - 2 * floor(code_d2 / 32))}
Vtrim_d2_5  trim_d2_5  0  {vdd * (floor(code_d2 / 32) - 2 * floor(code_d2 / 64))}
Vtrim_a_0  trim_a_0  0  {vdd * (floor(code_a / 1) - 2 * floor(code_a / 2))}
Vtrim_a_1  trim_a_1  0  {vdd * (floor(code_a / 2) - 2 * floor(code_a / 4))}
Vtrim_a_2  trim_a_2  0  {vdd * (floor(code_a / 4) - 2 * floor(code_a / 8))}
Vtrim_a_3  trim_a_3  0  {vdd * (floor(code_a / 8) - 2 * floor(code_a / 16))}
Vtrim_a_4  trim_a_4  0  {vdd * (floor(code_a / 16) - 2 * floor(code_a / 32))}
Vtrim_a_5  trim_a_5  0  {vdd * (floor(code_a / 32) - 2 * floor(code_a / 64))}
Vtrim_b_0  trim_b_0  0  {vdd * (floor(code_b / 1) - 2 * floor(code_b / 2))}
Vtrim_b_1  trim_b_1  0  {vdd * (floor(code_b / 2) - 2 * floor(code_b / 4))}
Vtrim_b_2  trim_b_2  0  {vdd * (floor(code_b / 4) - 2 * floor(code_b / 8))}
Vtrim_b_3  trim_b_3  0  {vdd * (floor(code_b / 8) - 2 * floor(code_b / 16))}
Vtrim_b_4  trim_b_4  0  {vdd * (floor(code_b / 16) - 2 * floor(code_b / 32))}
Vtrim_b_5  trim_b_5  0  {vdd * (floor(code_b / 32) - 2 * floor(code_b / 64))}
Vtrim_c_0  trim_c_0  0  {vdd * (floor(code_c / 1) - 2 * floor(code_c / 2))}
Vtrim_c_1  trim_c_1  0  {vdd * (floor(code_c / 2) - 2 * floor(code_c / 4))}
Vtrim_c_2  trim_c_2  0  {vdd * (floor(code_c / 4) - 2 * floor(code_c / 8))}
Vtrim_c_3  trim_c_3  0  {vdd * (floor(code_c / 8) - 2 * floor(code_c / 16))}
Vtrim_c_4  trim_c_4  0  {vdd * (floor(code_c / 16) - 2 * floor(code_c / 32))}
Vtrim_c_5  trim_c_5  0  {vdd * (floor(code_c / 32) - 2 * floor(code_c / 64))}