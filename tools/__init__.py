"""Project scripts (gm/ID tables, netlist generators); run them from the project root."""
