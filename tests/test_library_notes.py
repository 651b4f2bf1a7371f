from cellcornerpower.liberty import MISSION_CELLS, absent_mission_cells


def test_release_of_four_cells_lacks_only_the_two_flip_flops():
    held = ["sg13g2_dfrbp_1", "sg13g2_lgcp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"]
    assert absent_mission_cells(held) == ["sg13g2_dfrbp_2", "sg13g2_sdfbbp_1"]


def test_every_cell_held_leaves_no_note():
    assert absent_mission_cells(reversed(MISSION_CELLS)) == []
