* area case with no subcircuit at all
