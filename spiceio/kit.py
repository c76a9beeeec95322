"""The IHP SG13G2 kit's ngspice set-up for a run folder of the project's own."""
import os
import shutil


class KitError(Exception):
    pass


def spiceinit(folder):
    """Copy the kit's .spiceinit (it loads the kit's OSDI models) into folder and return
    the environment for ngspice there: PDK_ROOT as given (default /opt/pdk), PDK the IHP
    kit whatever the shell says."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(init):
        raise KitError(f"{init}: missing")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    return dict(os.environ, PDK_ROOT=pdk, PDK="ihp-sg13g2")
