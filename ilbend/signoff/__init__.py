"""Sign-off: OpenSTA and Yosys runs over the files we write, and the gates that judge them."""
