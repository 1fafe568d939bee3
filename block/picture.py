import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NOTE = "Written by block/picture.py"


def with_comment(png, text):
    """The PNG with a tEXt chunk after its header chunk."""
    signature, header_end = 8, 8 + 4 + 4 + 13 + 4
    if png[:signature] != b"\x89PNG\r\n\x1a\n" or png[12:16] != b"IHDR":
        raise ValueError("KLayout wrote no PNG")
    data = b"Comment\x00" + text.encode()
    chunk = struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))
    return png[:header_end] + chunk + png[header_end:]


def render(gds, scratch, width, layer_properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if layer_properties.is_file():
        view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(str(scratch), width, height)
    return height


def main():
    parser = argparse.ArgumentParser(description="PNG picture of the routed block.")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--scratch", required=True, help="where the picture is drawn before it is moved to OUT")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--lyp", type=Path, default=KIT / "libs.tech/klayout/tech/sg13g2.lyp")
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"picture: {args.gds} is missing")
    scratch = Path(args.scratch)
    height = render(args.gds, scratch, args.width, args.lyp)
    scratch.write_bytes(with_comment(scratch.read_bytes(), NOTE))
    size = scratch.stat().st_size
    if size > 300_000:
        sys.exit(f"picture: {scratch} is {size} bytes, over 300 kB; give a smaller --width")
    os.replace(scratch, args.out)
    print(f"picture: {args.out}, {args.width} by {height} pixels, {size} bytes")


if __name__ == "__main__":
    main()
