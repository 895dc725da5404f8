"""Views written from the catalogue (Verilog models, ...)."""
