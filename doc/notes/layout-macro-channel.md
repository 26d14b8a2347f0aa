# Macro: channel tracks against the generator's plates and each other

The first assembly of the macro with the drawn generator failed DRC in two ways, while LVS matched.

- capm.11 and capm.2b_a. The highest channel track ran 1.0 um below the generator's lower edge, and the generator's MIM plates reach that edge. A metal-3 track needs 1.34 um from a MIM plate and 1.2 um from a bottom plate. The upper row now sits 1.7 um above the highest track, which also clears the 0.3 um half-width of a via pad on that track.
- m3.2. Two stubs 0.25 um apart along x ended on tracks one pitch (0.8 um) apart, so their 0.6 um via pads came within 0.2 um of each other on metal 3. Stubs of different nets closer than 0.9 um along x now need two pitches between their ends.

The generator's signal pads also sat above the control block's row of 19 top pads, so the first search for a placement had to move the whole upper row 8.4 um to the right, which put the macro at 0.0458 mm2, over its 0.045 mm2 budget. Two changes brought it to 0.0441 mm2 with no block moved from its row:

- The generator's LP port reaches no device inside the generator, so its pad is left without a strap, and the pads that remain fit between the control block's pads.
- The lower row is 6.8 um shorter than the upper one, so the control block is moved right before the upper row is. A shift of 2.8 um clears every stub.

`signoff run signoff/blora_top.toml` then gave zero DRC errors and an LVS match.
