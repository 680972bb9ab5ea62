"""A cell that asks for one 10.5 um finger, which the kit module must refuse."""

from bostart import kit


def build(layout):
    cell = layout.create_cell("wide_finger")
    kit.place(cell, kit.pcell(layout, "nmos", w="10.5u", l="0.13u", ng="1"))
    return cell
