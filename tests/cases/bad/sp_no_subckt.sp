* a testbench without any .subckt (and no .end): the error names the last line, 3
V1 a 0 1
R1 a 0 10
