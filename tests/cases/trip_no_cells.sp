* the stand-ins hold the one standard cell the trip deck uses
