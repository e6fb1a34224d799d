* gyro_tank bench bias
* The project's bias cell gives vbn, vbs and vbq1 at the trim code bias_code,
* which the including bench sets, as it does in gyro_osc.

* Refuse a code that is not a whole number from 0 to 7, because its trim
* levels would fall between the rails or above vdd. The element's value is
* then infinite, which ngspice refuses with this line.
.param bias_code_valid = {bias_code >= 0 && bias_code <= 7 && bias_code == floor(bias_code)}
rbias_code_not_0_to_7 bias_code_check 0 {1/bias_code_valid}
vbias_code_check bias_code_check 0 0

* trim bits of the code as static logic levels
.param trim0_level = {bias_code - 2*floor(bias_code/2)}
.param trim1_level = {floor(bias_code/2) - 2*floor(bias_code/4)}
.param trim2_level = {floor(bias_code/4)}
etrim0 trim0 0 vdd 0 {trim0_level}
etrim1 trim1 0 vdd 0 {trim1_level}
etrim2 trim2 0 vdd 0 {trim2_level}

* bias cell, its buffer bias and power-on pulses unloaded
xbias vdd vss trim0 trim1 trim2 vbn vbs vbq1 vbnb bias_por bias_porb bias_clamp gyro_bias
