import transistor_count

NETLIST = """* two levels
.subckt inverter A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=2 m=1
.ends
.subckt buffer A Y VDD VSS
x1 A MID VDD VSS inverter
x2 MID Y VDD VSS inverter m=3
XMDECOUPLE VSS MID VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 m={4}
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
.ends
"""


def run(tmp_path, capsys, text, *names):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    arguments = [str(path)]
    for name in names:
        arguments += ["--subcircuit", name]
    status = transistor_count.main(arguments)
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    return status, figures, output


def test_counts_each_unit_of_m_through_the_hierarchy(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, NETLIST, "inverter", "buffer")
    assert status == 0
    assert figures["inverter_transistors"] == "2"
    assert figures["buffer_transistors"] == "12"


def test_counts_kit_cells_written_with_units(tmp_path, capsys):
    text = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt chain A Y VDD VSS
x1 A B VSS VSS VDD VDD sky130_fd_sc_hd__inv_1
x2 B Y VSS VSS VDD VDD sky130_fd_sc_hd__inv_1
x3 Y C VSS VSS VDD VDD sky130_fd_sc_hd__inv_1
.ends
"""
    status, figures, _ = run(tmp_path, capsys, text, "chain")
    assert status == 0
    assert figures["chain_transistors"] == "6"


def test_undefined_child_fails(tmp_path, capsys):
    text = NETLIST.replace("MID Y VDD VSS inverter", "MID Y VDD VSS inverter_x2")
    status, figures, output = run(tmp_path, capsys, text, "buffer")
    assert status == 1
    assert "buffer_transistors" not in figures
    assert "inverter_x2" in output


def test_unknown_subcircuit_fails(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, NETLIST, "sar_logic")
    assert status == 1
    assert not figures


def test_unclosed_subcircuit_fails(tmp_path, capsys):
    status, figures, output = run(tmp_path, capsys, NETLIST.rsplit(".ends", 1)[0], "inverter")
    assert status == 1
    assert not figures
    assert "ends inside" in output


def test_fractional_m_fails(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, NETLIST.replace("m=3", "m=1.5"), "buffer")
    assert status == 1
    assert not figures


def test_missing_file_fails(tmp_path, capsys):
    status = transistor_count.main([str(tmp_path / "absent.spice"), "--subcircuit", "inverter"])
    assert status == 1
    assert "cannot read" in capsys.readouterr().out
