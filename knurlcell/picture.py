# Cell pictures

from __future__ import annotations

import os
from pathlib import Path


def write_png(gds: str | Path, path: str | Path, width: int = 1600, height: int = 800) -> Path:
    import klayout.lay as lay

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(str(gds))
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.exists():
        raise FileNotFoundError(f"{layers}: the kit's KLayout layer properties are missing")
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, height)
    return path
