"""Adds EXTBlock (111/0) over the rppd resistors of a GDS that Magic wrote, since Magic leaves it out."""
import sys

import pya

EXTBLOCK = (111, 0)
CLOSING_UM = 0.5


def main(path):
    layout = pya.Layout()
    layout.read(path)
    extblock = layout.layer(*EXTBLOCK)
    closing = int(round(CLOSING_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        # one block over each group of segments, so that neighbours leave no narrow gap
        region = pya.Region()
        for instance in cell.each_inst():
            if instance.cell.name.startswith("rppd"):
                region.insert(instance.bbox())
                count += 1
        if not region.is_empty():
            cell.shapes(extblock).insert(region.sized(closing).merged().sized(-closing))
    layout.write(path)
    print(f"{path}: EXTBlock over {count} rppd segments")


if __name__ == "__main__":
    main(sys.argv[1])
