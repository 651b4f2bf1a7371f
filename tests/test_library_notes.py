from cellcornerpower.liberty import MISSION_CELLS, absent_mission_cells


def test_release_of_four_cells_lacks_only_the_two_flip_flops():
    held = ["sg13g2_dfrbp_1", "sg13g2_lgcp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"]
    assert absent_mission_cells(held) == ["sg13g2_dfrbp_2", "sg13g2_sdfbbp_1"]


def test_every_cell_held_leaves_no_note():
    assert absent_mission_cells(reversed(MISSION_CELLS)) == []


def test_left_out_notes_name_only_the_cells_the_library_holds():
    from cellcornerpower.liberty import left_out_notes
    leave_out = {("sg13g2_dllrq_1", "constraint:recovery_rising-RESET_B-rise"), ("sg13g2_lgcp_1", "timing:GCLK/CLK"),
                 ("sg13g2_lgcp_1", "hidden_power")}
    notes = left_out_notes(leave_out, {("sg13g2_lgcp_1", "hidden_power")}, {"sg13g2_lgcp_1"})
    assert notes == ["Left out: sg13g2_lgcp_1 the GCLK/CLK timing group, measured but missing an accuracy gate "
                     "(signoff/pending gives its error)."]
