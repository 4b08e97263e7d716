# Add EXTBlock over rppd resistors
import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()[0]

    # Cover the pSD of every resistor, which already encloses its poly by 0.18 um
    # Magic writes rppd without EXTBlock, and the kit's deck then finds no resistor.
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    block = psd.interacting(bodies)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)

    layout.write(path)
    print(f"{path}: EXTBlock over {block.count()} resistor areas")


if __name__ == "__main__":
    main()
