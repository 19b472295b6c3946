"""Shrinks the stock flow's own picture of the routed logic (final_routing.webp.png) to a small PNG for the documents."""

import argparse
from pathlib import Path

from PIL import Image

PICTURE = Path("reports") / "asap7" / "vintre_logic" / "base" / "final_routing.webp.png"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the flow bench's run folder (its WORK_HOME)")
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=560, help="width and height in pixels")
    args = parser.parse_args()

    source = args.run / PICTURE
    if not source.is_file():
        raise SystemExit(f"{source} is missing: the flow wrote no picture of the routed block")
    picture = Image.open(source).convert("RGB").resize((args.size, args.size), Image.LANCZOS)
    # 32 colours keep the picture under 100 kB
    picture.quantize(colors=32).save(args.png, optimize=True)


if __name__ == "__main__":
    main()
