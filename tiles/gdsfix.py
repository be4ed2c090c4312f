# ---------------------------------------------------------------------------
# gdsfix.py -- add rppd EXTBlock and clear GDS timestamps
# ---------------------------------------------------------------------------

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    res = layout.find_layer(*POLYRES)
    if res is not None:
        poly = layout.find_layer(*GATPOLY)
        ext = layout.layer(*EXTBLOCK)
        grow = int(round(ENCLOSURE_UM / layout.dbu))
        for cell in layout.each_cell():
            body = db.Region(cell.shapes(res))
            if body.is_empty():
                continue
            if poly is not None:
                body = body + db.Region(cell.shapes(poly)).interacting(body)
            cell.shapes(ext).insert(body.merged().sized(grow))

    # Magic stamps the write time into the library and every structure,
    # so the file is written again without timestamps to make it repeat.
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)


if __name__ == "__main__":
    main(sys.argv[1])
