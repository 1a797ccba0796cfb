"""Writers of the cell views: CDL, LEF, Verilog and Liberty."""
