# Newton warnings read as errors in the linearity bench

The linearity bench drives one ngspice process through a pipe and reads every line that ngspice prints, since ngspice reports most failures only as text. Its first run at tt stopped in the first trim call on this line, although the analysis went on and returned all seven points:

    Warning: singular matrix:  check node xdut.xbuffer.xopamp.comp

The node comp is held in DC only by the buffer's zero resistor, so an intermediate Newton step can leave the matrix nearly singular there. The same run also printed gmin-stepping notes and vmax warnings from the r3_cmc model of that resistor.

We now let these three kinds of line pass and treat any other line that reads like an error as fatal. A point that did not converge is still caught, because the bench compares the written data with the codes it asked for, and screens every point for supply current, out - ladder and bias current.
