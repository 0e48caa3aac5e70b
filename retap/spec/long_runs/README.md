# Long-form records

A run too long for CI (the 40-seed tap DNL on the extracted line, say) leaves its result here as
one small committed record, `<kit>_<quantity>.json`, which the gate (`retap/spec/gate.py`,
`long_run_figures`) reads beside the figures a test run recorded:

    {"kit": "sky130", "quantity": "tap_dnl_rms", "corner": "tt_nom_27C", "value": 0.036,
     "source": "extracted", "netlist": "line32_tt_nom_27C", "netlist_digest": "<64 hex>",
     "seeds": [1, 2, ...], "f_ref_mhz": 160.0, "vdd_v": 1.8,
     "command": "...", "commit": "<hash>", "date": "<ISO 8601>", "note": "...", ...free detail fields}

- `netlist_digest` is the digest of the circuit the run simulated (for the extracted line
  `retap.benches.line_postlayout.circuit_digest`: `retap.util.netlist_digest` of its circuit form,
  which Magic's run-to-run order of cards and extresist's point numbering do not change). The record
  counts as a figure at its `source` only when the same test run recorded that netlist
  (`gate.netlist(kit, netlist, digest)`) with the same digest: a changed circuit makes the record
  stale, and the gate shows it as "long form on another netlist" (or "not built in this run"),
  never counted.
- A row the brief holds over a count of Monte Carlo runs needs that many distinct seeds
  (`tap_dnl_rms`: 40); fewer, or a seed twice, is shown qualified and does not count.
- `f_ref_mhz` and `vdd_v` are the conditions the figure was measured at; the gate derives the
  reference-frequency and supply rows from them.
- A record the gate cannot read (not JSON, a field missing or of the wrong type, a file name
  that is not its kit and quantity, a source below sign-off level) fails the gate, naming the
  file.
