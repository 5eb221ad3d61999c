# Compare two GDS files layer by layer
import sys

import klayout.db as db


def top_region(layout, layer_index):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layer_index))


def main():
    first_path, second_path = sys.argv[1:3]
    first = db.Layout()
    first.read(first_path)
    second = db.Layout()
    second.read(second_path)
    if first.dbu != second.dbu:
        print(f"compare: database units differ, {first.dbu} and {second.dbu}")
        return 1

    # XOR every layer found in either file
    layers = {(info.layer, info.datatype) for info in first.layer_infos()}
    layers |= {(info.layer, info.datatype) for info in second.layer_infos()}
    total = 0
    for layer, datatype in sorted(layers):
        a = top_region(first, first.layer(layer, datatype))
        b = top_region(second, second.layer(layer, datatype))
        count = (a ^ b).merged().count()
        total += count
        status = "differs" if count else "same"
        print(f"compare: layer {layer}/{datatype}, {a.count()} and {b.count()} shapes, {count} XOR polygons, {status}")

    # compare labels, which XOR does not see
    def labels(layout):
        found = set()
        top = layout.top_cell()
        for index in layout.layer_indexes():
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    found.add((layout.get_info(index).to_s(), text.string, text.x, text.y))
                shapes.next()
        return found

    label_difference = labels(first) ^ labels(second)
    total += len(label_difference)
    print(f"compare: {len(label_difference)} label differences")
    print(f"compare: {total} differences in all")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
