* no subcircuit in this file
