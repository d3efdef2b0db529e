* Lines that are no SPICE at all, as in a file overwritten by another tool's output
GDS2 stream C2_X1 boundary 0 0 2.88 3.78
%%% layer 8/0 polygon count 14 %%%
