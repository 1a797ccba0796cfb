# Test inputs for the block gates (written for irtick's tests)

- `router_ok/`: the three outputs of the detailed router that
  `irtick.block.checks.router_result` reads, cut down to the lines it reads:
  a log whose last count before "Complete detail routing" is 0, the stage's
  metrics JSON, and an empty DRC report.  The log is stored as
  `5_2_route.log.txt` (the repository ignores `*.log`); the tests copy it to
  the name the router writes.  The tests derive each damaged
  variant (one violation, no end line, no metric, a report line that is not
  an entry, counts that disagree) from these in a temporary folder.
- `router_one.rpt`: a router DRC report with one entry, in the router's
  format.
- `netlist/`: small block netlists in the form OpenROAD's write_cdl writes:
  `bias_ok.cdl` (irt_rbias drives BIAS, which reaches only irt_dly_1 BIAS pins
  and is no port), `bias_buffered.cdl` (a kit buffer sits between irt_rbias
  and the stages), `bias_port.cdl` (as bias_ok.cdl, with BIAS also a port of
  the block), `bias_undriven.cdl` (irt_rbias on a net of its own, the
  stages' BIAS net without a driver), `bias_two.cdl` (two irt_rbias drive
  BIAS in parallel, as in the block) and `bias_two_one_apart.cdl` (two
  irt_rbias, the second on a net of its own).
- `bias_pin_edge_to_edge.patch`: a deliberate test bug for a copy of
  `lib/irt_dly_1.lef`: the old BIAS declaration, the pin on the whole track
  edge to edge and no Metal2 OBS on the track ends.  `irtick block` must refuse
  that LEF (the template's edge gate) before the flow starts.
