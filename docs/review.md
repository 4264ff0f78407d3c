# Review table

Each finding of the design review of the plan (R1 to R10) is listed with the test or run that covers it in the project. Where the part is not built yet, the row says so and names the step that will build it. Items that are not built also stand in `signoff/pending`.

| id | finding | test or run in the project | state |
|---|---|---|---|
| R1 | The divider's error set the offset. | The input interface refers both halves to vcm (docs/interface.md), and the cell's LVS in `signoff run` confirms the divider between vdd, vcm and vss with vcm as a port. The study `studies/vcm_error` ran the schematic-level cell with vcm 5 mV high at 5.0 V tt 27 C (see docs/design.md). The bench run with vcm forced off inside sign-off, and the offset row with the divider's mismatch in it, come with the transfer and offset benches. | partly built |
| R2 | The sizer checked mismatch only at 3.3 V, 27 C. | Not built. The sizing check (`make verify-sizes`) will run its 40 samples at 5.0 V, -40 and 125 C. The studies `studies/offset_first_cut` and `studies/scaled_first_cut` ran 40 samples at tt, 5.0 V, -40, 27 and 125 C on schematic-level decks outside the sizer, and the first cut was chosen from them. | not built |
| R3 | The CI budget counted runs but not time. | docs/design.md gives the measured times of the build and of `signoff run` on this machine. The studies load the continuous model files. The other stages (tables, sizing, benches, reference) are not built. | partly built |
| R4 | One n-well ring could not isolate many p-wells. | The layout gives every unit its own hole in one n-well mesh over a shared deep n-well, each hole closed by n-well tapped to vdd. LVS in `signoff run` matches every body on its own net (n1 to n4, z, vss), and the fault `upper_body_tie_to_ground` is caught by LVS. The layout-check cases with two touching p-wells and with a missing enclosure wait for the layout check (`make layout-check`). | partly built |
| R5 | Two different constants were both called K. | Not built. The equations step (`make equations`) and its follower-form test will carry Kn and Km apart. The studies fit Km from the grid and take full scale from it. | not built |
| R6 | The half-width fault might not fail the offset row. | Not built. The fault `half_triode_width` comes with the offset bench. The layout already draws a device whose width differs from its role as a cell of its own, so the fault can rebuild the layout. | not built |
| R7 | The body-tie fault could void the region run. | The fault `upper_body_tie_to_ground` is planted and caught by LVS. The region measurement and its unit case with M1's body on vss come with the region bench. | partly built |
| R8 | The feedthrough rows measure almost nothing at nominal. | Not built. The offset bench will print both signed feedthrough figures for each sample. | not built |
| R9 | The sizer's search and tables had no bound. | Not built. The tables and sizer steps (`make tables`, `make sizes`) will carry the bounded candidate set and the test that the solve gives the committed sizes. | not built |
| R10 | The bandwidth figure could be missing on a fast cell. | Not built. The bandwidth bench and its measurement cases (a single pole and a peaking response) come with the bandwidth bench. | not built |
