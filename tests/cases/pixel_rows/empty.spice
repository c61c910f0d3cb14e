* no subcircuit here
