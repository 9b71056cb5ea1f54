use crate::cell::netlist;
use crate::kit::Kit;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;

pub const CELL_COPIES: u32 = 10;
pub const LEAST_SIZES: usize = 5;
pub const LEAST_SPAN: f64 = 10.0; // largest over smallest sqrt(WL) of a device

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Grid, // a size of the kit file's plan
    Cell, // a transistor size that the kit's cells use
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Grid => "grid",
            Kind::Cell => "cell",
        }
    }
}

/// One size on the die and the number of copies placed.
#[derive(Debug, Clone, PartialEq)]
pub struct Size {
    pub device: String,
    pub pmos: bool,
    pub w: f64, // um, all fingers
    pub l: f64, // um
    pub fingers: u32,
    pub copies: u32,
    pub kind: Kind,
    pub cells: Vec<String>, // cells that use a cell size
}

impl Size {
    pub fn root_area(&self) -> f64 {
        (self.w * self.l).sqrt()
    }

    pub fn label(&self) -> String {
        format!("{} W/L {}/{} um nf {}", self.device, self.w, self.l, self.fingers)
    }
}

/// The grid sizes of every device, then every distinct cell size, each checked against the
/// kit's limits.
pub fn size_plan(kit: &Kit) -> Result<Vec<Size>> {
    let mut plan = Vec::new();
    for device in &kit.devices {
        let pmos = device.polarity == "p";
        let name = &device.name;
        if device.sizes.len() < LEAST_SIZES {
            bail!("the size plan of {name} holds {} sizes, at least {LEAST_SIZES} are needed", device.sizes.len());
        }
        let roots: Vec<f64> = device.sizes.iter().map(|size| (size.w * size.l).sqrt()).collect();
        let least = roots.iter().copied().fold(f64::INFINITY, f64::min);
        let most = roots.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        if most < LEAST_SPAN * least * (1.0 - 1e-9) {
            bail!("the size plan of {name} spans sqrt(WL) from {least:.4} to {most:.4} um, less than the decade it needs");
        }
        for size in &device.sizes {
            if let Some(longest) = device.plan_l_max
                && size.l > longest + 1e-9
            {
                bail!("the size plan of {name} has W/L {}/{} um, longer than its plan_l_max of {longest} um", size.w, size.l);
            }
            kit.check_size(name, size.w, size.l, 1).with_context(|| format!("size plan of {name}"))?;
            plan.push(Size { device: name.clone(), pmos, w: size.w, l: size.l, fingers: 1, copies: 1, kind: Kind::Grid, cells: vec![] });
        }
    }
    plan.extend(cell_sizes(kit)?);
    Ok(plan)
}

/// Every distinct (device, W, L, fingers) of the kit's cells, read from the kit netlist.
pub fn cell_sizes(kit: &Kit) -> Result<Vec<Size>> {
    let path = crate::kit::expand_path(&kit.netlist)?;
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let names: Vec<&str> = kit.devices.iter().map(|device| device.name.as_str()).collect();
    let mut found: BTreeMap<(usize, i64, i64, u32), Size> = BTreeMap::new();
    for cell in &kit.cells {
        let subckt = netlist::read_subckt(&text, &cell.name, kit.netlist_scale, &names)?;
        for transistor in &subckt.devices {
            let order =
                names.iter().position(|name| *name == transistor.model).ok_or_else(|| anyhow!("{} is not a device", transistor.model))?;
            kit.check_size(&transistor.model, transistor.w_um, transistor.l_um, transistor.fingers)
                .with_context(|| format!("{} {}", cell.name, transistor.name))?;
            let key = (order, (transistor.w_um * 1e6).round() as i64, (transistor.l_um * 1e6).round() as i64, transistor.fingers);
            let size = found.entry(key).or_insert_with(|| Size {
                device: transistor.model.clone(),
                pmos: kit.devices[order].polarity == "p",
                w: (transistor.w_um * 1e6).round() / 1e6,
                l: (transistor.l_um * 1e6).round() / 1e6,
                fingers: transistor.fingers,
                copies: CELL_COPIES,
                kind: Kind::Cell,
                cells: vec![],
            });
            if !size.cells.contains(&cell.name) {
                size.cells.push(cell.name.clone());
            }
        }
    }
    Ok(found.into_values().collect())
}

/// The plan as a markdown table.
pub fn plan_table(kit: &Kit, plan: &[Size], command: &str) -> String {
    let mut text = format!("# Id-Vg size plan of {}\n\nWritten by `{command}`.\n\n", kit.name);
    text.push_str("| device | W (um) | L (um) | fingers | copies | sqrt(WL) (um) | use |\n");
    text.push_str("|---|---|---|---|---|---|---|\n");
    for size in plan {
        let used = match size.kind {
            Kind::Grid => "grid".to_string(),
            Kind::Cell => size.cells.join(", "),
        };
        text.push_str(&format!(
            "| {} | {} | {} | {} | {} | {:.3} | {used} |\n",
            size.device,
            size.w,
            size.l,
            size.fingers,
            size.copies,
            size.root_area()
        ));
    }
    let copies: u32 = plan.iter().map(|size| size.copies).sum();
    text.push_str(&format!("\n{copies} devices per die.\n"));
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::PlannedSize;

    fn with_sizes(kit: &str, device: &str, sizes: &[(f64, f64)]) -> Kit {
        let mut kit = Kit::load(kit).unwrap();
        let entry = kit.devices.iter_mut().find(|entry| entry.name == device).unwrap();
        entry.sizes = sizes.iter().map(|&(w, l)| PlannedSize { w, l }).collect();
        kit
    }

    fn error(kit: &Kit) -> String {
        format!("{:#}", size_plan(kit).unwrap_err())
    }

    #[test]
    fn both_kits_plan_and_place_cell_sizes() {
        let sky130 = size_plan(&Kit::load("sky130").unwrap()).unwrap();
        assert_eq!(sky130.iter().filter(|size| size.kind == Kind::Grid).count(), 30);
        let cells: Vec<&Size> = sky130.iter().filter(|size| size.kind == Kind::Cell).collect();
        assert_eq!(cells.len(), 2);
        assert!(cells.iter().all(|size| size.copies == CELL_COPIES && size.cells.len() == 5));

        let sg13g2 = size_plan(&Kit::load("sg13g2").unwrap()).unwrap();
        let buffer = sg13g2.iter().find(|size| size.kind == Kind::Cell && size.fingers == 8 && size.pmos).unwrap();
        assert_eq!((buffer.w, buffer.l, buffer.cells.clone()), (8.96, 0.13, vec!["sg13g2_buf_8".to_string()]));
        assert_eq!(sg13g2.iter().map(|size| size.copies).sum::<u32>(), 92);
    }

    #[test]
    fn a_plan_needs_five_sizes_and_a_decade() {
        let device = "sg13_lv_nmos";
        let five = [(0.15, 0.13), (0.5, 0.13), (1.0, 0.5), (1.0, 1.0), (1.5, 1.3)];
        assert!(size_plan(&with_sizes("sg13g2", device, &five)).is_ok());
        let four = with_sizes("sg13g2", device, &five[..4]);
        assert!(error(&four).contains("holds 4 sizes"), "{}", error(&four));

        // sqrt(0.15 x 0.13) = 0.13964 um, so a decade ends at 1.3964 um
        let mut short = five;
        short[4] = (1.5, 1.29);
        let narrow = with_sizes("sg13g2", device, &short);
        assert!(error(&narrow).contains("less than the decade"), "{}", error(&narrow));
    }

    #[test]
    fn the_high_threshold_plan_stays_at_or_below_one_micron() {
        let device = "sky130_fd_pr__pfet_01v8_hvt";
        let mut sizes = vec![(0.42, 0.15), (1.0, 0.15), (1.0, 0.5), (3.0, 0.5), (5.0, 1.0), (10.0, 1.0)];
        assert!(size_plan(&with_sizes("sky130", device, &sizes)).is_ok());
        sizes[5] = (10.0, 1.01);
        let long = with_sizes("sky130", device, &sizes);
        assert!(error(&long).contains("10/1.01 um, longer than its plan_l_max"), "{}", error(&long));
    }

    #[test]
    fn a_planned_size_outside_the_kit_names_itself() {
        let sizes = [(0.42, 0.15), (1.0, 0.15), (1.0, 0.5), (2.0, 1.0), (5.0, 2.0), (10.0, 8.0)];
        let mut outside = sizes;
        outside[2] = (1.0, 0.14);
        let kit = with_sizes("sky130", "sky130_fd_pr__nfet_01v8", &outside);
        let message = error(&kit);
        assert!(message.contains("size plan of sky130_fd_pr__nfet_01v8") && message.contains("W/L 1/0.14 um"), "{message}");

        let mut wide = [(0.15, 0.13), (0.5, 0.13), (1.0, 0.5), (2.0, 1.0), (5.0, 5.0), (10.0, 10.0)];
        assert!(size_plan(&with_sizes("sg13g2", "sg13_lv_pmos", &wide)).is_ok());
        wide[5] = (10.01, 10.0);
        let message = error(&with_sizes("sg13g2", "sg13_lv_pmos", &wide));
        assert!(message.contains("sg13_lv_pmos at W/L 10.01/10 um"), "{message}");
    }

    #[test]
    fn the_table_lists_every_size() {
        let kit = Kit::load("sg13g2").unwrap();
        let plan = size_plan(&kit).unwrap();
        let table = plan_table(&kit, &plan, "ceslope devices --kit sg13g2 --plan");
        assert_eq!(table.lines().filter(|line| line.starts_with("| sg13_lv_")).count(), plan.len());
        assert!(table.contains("| sg13_lv_nmos | 5.92 | 0.13 | 8 | 10 | 0.877 | sg13g2_buf_8 |"), "{table}");
        assert!(table.ends_with("92 devices per die.\n"));
    }
}
