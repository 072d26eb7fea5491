* a cell whose output is its input moved to VDDH, 0.5 ns late on a rising
* edge and 0.2 ns late on a falling one, with 10 fF on A and 1 Mohm from
* VDDH to VSS
.subckt char_delay_line A Y VDDH VDDL VSS
CA A VSS 10f
EA buffered VSS A VSS 1
TL buffered VSS late VSS z0=50 td=0.5n
RL late VSS 50
TE buffered VSS early VSS z0=50 td=0.2n
RE early VSS 50
BY Y VSS v = v(VDDH) * min(v(late), v(early)) / v(VDDL)
RH VDDH VSS 1meg
.ends
