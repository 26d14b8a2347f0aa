# Layout: a same-size MIM stack needs its upper plate moved off the contact strip

The generator draws a cap_mim_m3_1's bottom-plate contact as a metal 4 strip 1.16 um beside its capm. Magic's cap2m.11 rule keeps unrelated metal 4 at least 1.34 um from capm2. A cap_mim_m3_2 of the same size laid exactly over the lower unit therefore fails as soon as the two plates carry different nets. A two-unit test column of 20 x 20 um units gave 218 cap2m.11 errors with the plates aligned and none with the upper unit moved 0.2 um away from the strip. The rule only shows when the plates carry different nets, so a test with one net on every plate passes.

In blora_bias every lower unit is flipped so that its strip lies on the left, and the upper unit of the same size sits 0.2 um to the right. Both keep their generated w and l, so the schematic lists each unit as one cap_mim_m3_1 and one cap_mim_m3_2 of equal size.

The same clearance applies to the via that joins the upper plate (metal 5) to the lower plate's strip. Its metal 4 landing must stay 1.34 um from capm2 and 0.4 um from the wide middle plate, and its metal 5 must stay 1.6 um from the next column's metal 5 strip. The landing therefore sits above each column, and it adds 2.64 um to the block's height.

The kit's KLayout deck (feol and beol) and Magic's full rules both accepted the stack in the blora_gen sign-off.
