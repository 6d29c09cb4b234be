// Timescale for the logic under ngspice's d_cosim, compiled ahead of the RTL
`timescale 1ns/1ps
