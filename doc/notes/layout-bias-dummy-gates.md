# Layout: dummies must have their gates on their own strips

In the first blora_bias unit array every dummy had both strips on VDD and its gate on the row's PB line. LVS counted the 46 dummies as a pfet class of their own (drain and source on VDD, gate on PB) and failed. It drops a dummy only when gate, drain and source are on one net.

Each dummy now ties its gate contact to its strips on metal 1. PB runs over each row on metal 2, with a via to the gate contact of every real unit, so that it passes over the dummies. Note that the PB plate drop must then land on the metal 2 line and not on a gate contact, since the centre row has dummies beside the NG unit.
