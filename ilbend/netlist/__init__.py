"""Netlists: the macro's structural Verilog and a flat top that instantiates the macro cell."""
