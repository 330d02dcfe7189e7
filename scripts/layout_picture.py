# Layout picture
import os
import sys

import klayout.lay as lay


def main(gds, png):
    if not os.path.isfile(gds):
        print(f"layout_picture: cannot read {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"layout_picture: cannot read the kit's layer properties {properties}", file=sys.stderr)
        return 1
    view.load_layer_props(properties)

    # Show every level of the hierarchy, as the generators draw devices as subcells
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)
    print(f"layout_picture: wrote {png}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("layout_picture: expected a GDS and a PNG path", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
