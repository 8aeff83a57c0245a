# Tests of the datasheet writer's readers on small tables with known answers
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]

# Runs Python with the datasheet module loaded as d and the case folder as cases.
# A DatasheetError is printed as "error: ..." so that a test can expect it.
proc datasheet {code} {
    global root cases
    set script "import sys\nsys.path.insert(0, '[file join $root scripts]')\nimport datasheet as d\n"
    append script "cases = '$cases'\ntry:\n"
    foreach line [split [string trim $code \n] \n] {
        append script "    $line\n"
    }
    append script "except d.DatasheetError as error:\n    print('error:', error)\n"
    return [exec python3 -B - << $script]
}

# Sign-off tables
test datasheet-table-1 {table.md rows by column} -body {
    datasheet {
rows = d.read_table(f"{cases}/table.md")
print(len(rows), rows[0]["Limit"], rows[1]["Least"], repr(rows[2]["Worst"]))
    }
} -result {3 at most 5 15 ''}

test datasheet-table-2 {a row with a cell missing fails} -body {
    datasheet {d.read_table(f"{cases}/garbled_table.md")}
} -match glob -result {error: *7 cells, expected 8}

test datasheet-table-3 {a missing table fails} -body {
    datasheet {d.read_table(f"{cases}/none.md")}
} -match glob -result {error: missing file *none.md}

test datasheet-values-1 {values.csv as numbers} -body {
    datasheet {
values = d.read_values(f"{cases}/values.csv")
print(len(values), values[0]["value"] * 2, values[3]["where"])
    }
} -result {7 8.4 tt_1v20_27c pattern=0}

test datasheet-values-2 {a value that is not a number fails} -body {
    datasheet {d.read_values(f"{cases}/garbled_values.csv")}
} -match glob -result {error: *4.2.1* is not a number}

test datasheet-values-3 {a missing values file fails} -body {
    datasheet {d.read_values(f"{cases}/none.csv")}
} -match glob -result {error: missing file *}

# Least, typical and greatest
set spec {[{"name": "access", "about": "read access, slow", "figure": "access.t_clk_q_ns", "max": 5},
    {"name": "gap", "about": "phase gap", "figure": "register.gap_ps", "min": 0},
    {"name": "model_access", "about": "model access", "figure": "model.access_error_pct", "max": 15}]}

test datasheet-summary-1 {least, typical and greatest of each row} -body {
    datasheet "
spec = $spec
summary = d.summarise(d.read_table(f'{cases}/table.md'), d.read_values(f'{cases}/values.csv'), spec, 'tt_1v20_27c')
for item in summary:
    print(item\['name'\], item\['least'\], item\['typical'\], item\['greatest'\], item\['count'\])
    "
} -result {access 2.1 3.0 4.2 3
gap 15.0 20.0 40.0 4
model_access None None None 0}

test datasheet-summary-2 {typical is the worst at tt, in either order, for a maximum and a minimum} -body {
    datasheet "
spec = $spec
rows = d.read_table(f'{cases}/table.md')\[:2\]
base = \[v for v in d.read_values(f'{cases}/values.csv') if not v\['where'\].startswith('tt')\]
pairs = {'access': (3.0, 4.0), 'gap': (20.0, 30.0)}
for order in (1, -1):
    tt = \[{'row': name, 'where': f'tt_1v20_27c pattern={i}', 'value': value, 'unit': '', 'netlist': 'schematic'}
          for name, pair in pairs.items() for i, value in enumerate(pair\[::order\])\]
    summary = d.summarise(rows, base + tt, spec, 'tt_1v20_27c')
    print(summary\[0\]\['typical'\], summary\[1\]\['typical'\])
    "
} -result {4.0 20.0
4.0 20.0}

test datasheet-summary-3 {a least value that disagrees with table.md fails} -body {
    datasheet "
spec = $spec
values = d.read_values(f'{cases}/values.csv')

values\[2\]\['value'\] = 1.05
d.summarise(d.read_table(f'{cases}/table.md'), values, spec, 'tt_1v20_27c')
    "
} -match glob -result {error: row access: Least '2.1' in table.md, 1.05 from values.csv}

test datasheet-summary-4 {a table row that no spec row describes fails} -body {
    datasheet "
spec = $spec\[1:\]
d.summarise(d.read_table(f'{cases}/table.md'), d.read_values(f'{cases}/values.csv'), spec, 'tt_1v20_27c')
    "
} -match glob -result {error: table row 'read access, slow' is in no*}

# Bench outputs
test datasheet-waves-1 {waveform columns by vector name} -body {
    datasheet {
waves = d.read_waves(f"{cases}/waves.txt")
print(sorted(waves), waves["v(q0)"][2], waves["time"][3])
    }
} -result {['time', 'v(clk)', 'v(q0)'] 0.6 3e-09}

test datasheet-waves-2 {a short waveform line fails} -body {
    datasheet {d.read_waves(f"{cases}/garbled_waves.txt")}
} -match glob -result {error: *:3: 2 fields, expected 3}

test datasheet-figures-1 {printed figures of a run log} -body {
    datasheet {
figures = d.printed_figures(f"{cases}/spec/register/tt_1v20_27c/run.log")
print(figures["input_setup_ps"], figures["input_hold_ps"], "Data" in str(figures))
    }
} -result {445.155 -193.781 False}

test datasheet-figures-2 {a run without the figure fails} -body {
    datasheet {d.figures_of_runs(f"{cases}/spec", "register", "run.log", "clk_q_ps")}
} -match glob -result {error: *run.log: no clk_q_ps}

test datasheet-model-sleep-1 {sleep current of each model run, CLK running and stopped} -body {
    datasheet {
for row in d.model_sleep_currents(f"{cases}/spec"):
    print(*row)
    }
} -result {ss_1v08_0c at 85 C 0.0619 0.0336
tt_1v20_27c 0.0511 0.0236}

test datasheet-model-sleep-2 {a garbled sleep current fails} -body {
    datasheet {d.model_sleep_currents(f"{cases}/garbled_spec")}
} -match glob -result {error: *ff_1v32_85c/command.log: no fit_i_sleep_ua}

test datasheet-model-sleep-3 {no model runs fail} -body {
    datasheet {d.model_sleep_currents(f"{cases}/spec/empty")}
} -result {error: no runs of bench model}

test datasheet-summary-5 {a row at a set temperature has no typical value} -body {
    datasheet {
spec = [{"name": "model_access", "about": "model access", "figure": "model.access_error_pct", "max": 15},
        {"name": "model_access_hot", "about": "model access, 85 C", "figure": "model.access_error_pct", "max": 15}]
rows = [{"Row": "model access", "Limit": "at most 15", "Worst": "1.14", "Unit": "%", "Where": "ss_1v08_0c",
         "Least": "0.18", "Greatest": "1.14", "Status": "met"},
        {"Row": "model access, 85 C", "Limit": "at most 15", "Worst": "0.23", "Unit": "%",
         "Where": "ss_1v08_0c temp=85", "Least": "0.23", "Greatest": "0.23", "Status": "met"}]
values = [{"row": "model_access", "where": where, "value": value, "unit": "%", "netlist": "schematic"}
          for where, value in (("tt_1v20_27c", 0.18), ("ss_1v08_0c", 1.14))]
values.append({"row": "model_access_hot", "where": "ss_1v08_0c temp=85", "value": 0.23, "unit": "%", "netlist": "schematic"})
for item in d.summarise(rows, values, spec, "tt_1v20_27c"):
    print(item["name"], item["least"], item["typical"], item["greatest"], item["count"])
    }
} -result {model_access 0.18 0.18 1.14 2
model_access_hot 0.23 None 0.23 1}

test datasheet-source-1 {extracted, schematic and command benches} -body {
    datasheet {
benches = [{"name": "access", "deck": "a.sp"}, {"name": "register", "deck": "r.sp"},
           {"name": "empty", "deck": "e.sp"}, {"name": "sequencer", "command": "tclsh s.tcl"}]
for bench in ("access", "register", "empty", "sequencer"):
    print(repr(d.bench_source(f"{cases}/spec", bench, benches)))
d.bench_source(f"{cases}/spec", "other", benches + [{"name": "other", "command": "x"}])
    }
} -result {'extracted column'
'schematic'
''
'RTL, Icarus'
error: no source known for the figures of bench other}

# Project documents
test datasheet-duty-1 {duty range of the README} -body {
    datasheet {
print(d.duty_range("The macro accepts a clock that is high for 45 % to 55 % of the\nperiod at 100 MHz."))
d.duty_range("The macro accepts any clock.")
    }
} -result {(45, 55, 100)
error: the README gives no clock duty range}

test datasheet-pins-1 {pin table of the README} -body {
    datasheet {
text = "x\n\n| Port | Direction | Function |\n|---|---|---|\n| CLK | in | clock |\n| Q[3:0] | out | data |\n\nafter\n"
print(d.markdown_table(text, ["Port", "Direction", "Function"]))
d.markdown_table("no table here", ["Port", "Direction", "Function"])
    }
} -result {[['Port', 'Direction', 'Function'], ['CLK', 'in', 'clock'], ['Q[3:0]', 'out', 'data']]
error: no table with the header ['Port', 'Direction', 'Function']}

test datasheet-inputs-1 {an input changed since the run fails} -body {
    datasheet {
import hashlib, pathlib
digest = hashlib.sha256(pathlib.Path(f"{cases}/table.md").read_bytes()).hexdigest()
d.check_inputs(cases, {"inputs": {"table.md": digest}}, "test")
print("unchanged")
d.check_inputs(cases, {"inputs": {"table.md": "0" * 64}}, "test")
    }
} -result {unchanged
error: test: input table.md changed since the run}
