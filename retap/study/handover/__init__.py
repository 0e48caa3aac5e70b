"""Hand-over views of a block: LEF (lef.py), xschem symbol (symbol.py), Verilog-A model
(veriloga.py), datasheet (datasheet.py); pins.py says what each pin is; build.py makes them all
(``python -m retap handover``)."""
