#!/usr/bin/env python3
"""Write the channel files into a folder such as build/channels.

The committed doc/img/channel_loss.png is generated with
python tools/make_channels.py build/channels --plot doc/img/channel_loss.png
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vintre.channel import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
