* obleff test deck: {{label}}
* Hand-written for tests/test_sim_session.cpp: a source and a resistor, no device models. Each
* point runs the commands it is given, then echoes the one result line it is given, so a test can
* make ngspice itself print a garbled result line, a nan, an inf or a failed measurement.
V1 a 0 1
R1 a 0 1k
.control
set noaskquit
*@points-begin
{{commands}}
echo "OBLEFF {{point}} {{result}}"
destroy all
*@points-end
quit
.endc
.end
