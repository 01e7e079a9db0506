# Switch bench transient at fast_hot

With seven bank instances in one deck, the kick transient stopped at fast_hot about 40 ns after a RANGE edge with "timestep too small" on the VIN source branch. Each instance ran alone without trouble, and removing any one of them, changing the step or adding a small shunt made the run pass, so the failure was numerical. The MIM model puts a 55 mOhm resistor in series with every capacitor, while the open banks hold their internal nodes through pS paths, and the matrix is badly conditioned.

We merged the range-1 capacitance banks with the Ron banks (five bank instances in all) and set pivrel=0.1 in the deck. Four step settings then pass at fast_hot, and all three corners run.
