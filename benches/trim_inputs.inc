* ==============================================================================
* trim_inputs.inc  Trim inputs of the section and their default codes
* ==============================================================================

* C1 at code 0, the gain trims at code 8
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param rb0=0 rb1=0 rb2=0 rb3=1
.param gb0=0 gb1=0 gb2=0 gb3=1

* C1 trim
vtrim0  trim0  0 {b0*vdd}
vtrim1  trim1  0 {b1*vdd}
vtrim2  trim2  0 {b2*vdd}
vtrim3  trim3  0 {b3*vdd}
vtrim4  trim4  0 {b4*vdd}

* R1 trim
vrtrim0 rtrim0 0 {rb0*vdd}
vrtrim1 rtrim1 0 {rb1*vdd}
vrtrim2 rtrim2 0 {rb2*vdd}
vrtrim3 rtrim3 0 {rb3*vdd}

* C pair's tail trim
vgtrim0 gtrim0 0 {gb0*vdd}
vgtrim1 gtrim1 0 {gb1*vdd}
vgtrim2 gtrim2 0 {gb2*vdd}
vgtrim3 gtrim3 0 {gb3*vdd}
