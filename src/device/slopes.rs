use super::die::{self, Die};
use super::extract::{self, Definition, Settings, WINDOW};
use super::plan::Size;
use crate::cell::draws::{Draw, KitDraws};
use crate::kit::{Corner, Kit, Load};
use crate::spice::deck::{self, num};
use crate::spice::runner::Runner;
use anyhow::{Context, Result, anyhow, bail, ensure};

const READ_AGREEMENT: f64 = 1e-7; // relative, an altered value against its read-back

/// One draw of a size, with the slope of Vth_sl at high Vd to it.
#[derive(Debug, Clone, PartialEq)]
pub struct DrawSlope {
    pub param: String,
    pub sigma: f64,
    pub slope: f64, // dVth_sl/dp at high Vd, V per unit of p
}

impl DrawSlope {
    /// The part of the threshold sigma that this draw gives, in V.
    pub fn part(&self) -> f64 {
        (self.slope * self.sigma).abs()
    }
}

/// The threshold slopes of one transistor size to every draw of the kit.
#[derive(Debug, Clone, PartialEq)]
pub struct SizeSlopes {
    pub device: String,
    pub w: f64, // um, all fingers
    pub l: f64, // um
    pub fingers: u32,
    pub nominal: f64, // Vth_sl at high Vd on the nominal die, V
    pub draws: Vec<DrawSlope>,
}

impl SizeSlopes {
    /// The sigma of Vth_sl at high Vd that the draws predict, their parts summed in quadrature.
    pub fn predicted(&self) -> f64 {
        self.draws.iter().map(|draw| draw.part().powi(2)).sum::<f64>().sqrt()
    }

    pub fn label(&self) -> String {
        format!("{} W/L {}/{} um nf {}", self.device, self.w, self.l, self.fingers)
    }

    fn is(&self, device: &str, w: f64, l: f64, fingers: u32) -> bool {
        self.device == device && (self.w - w).abs() < 1e-9 && (self.l - l).abs() < 1e-9 && self.fingers == fingers
    }

    /// The slopes of one size among those of a run.
    pub fn find<'a>(all: &'a [SizeSlopes], device: &str, w: f64, l: f64, fingers: u32) -> Result<&'a SizeSlopes> {
        let mut found = all.iter().filter(|slopes| slopes.is(device, w, l, fingers));
        let first = found.next().ok_or_else(|| anyhow!("no threshold slopes of {device} W/L {w}/{l} um nf {fingers}"))?;
        ensure!(found.next().is_none(), "{} has threshold slopes twice", first.label());
        Ok(first)
    }
}

/// An instance parameter set with `alter` on one placed device.
struct Setting {
    device: usize,
    param: String,
    value: f64,
}

/// The slopes of Vth_sl at high Vd to every draw of each size. One nominal die reads the own
/// value of every drawn parameter, and a second one holds two copies of each size for every
/// draw, shifted from that value by one sigma down and up.
pub fn threshold_slopes(kit: &Kit, corner: &Corner, sizes: &[Size], s_th: f64, runner: &Runner) -> Result<Vec<SizeSlopes>> {
    extract::check_s_th(s_th)?;
    ensure!(!sizes.is_empty(), "no sizes to take threshold slopes of");
    let kit_draws = KitDraws::load(kit, corner)?;
    let draws: Vec<Vec<Draw>> = sizes
        .iter()
        .map(|size| kit_draws.of(&size.device, size.w, size.l, size.fingers))
        .collect::<Result<_>>()
        .with_context(|| format!("draws of kit {} at {}", kit.name, corner.name))?;
    let models = deck::model_block(kit, corner, Load::Nominal)?;
    let label = format!("slopes-{}-{}", kit.name, corner.name);

    // OWN VALUES
    let nominal_plan: Vec<Size> = sizes.iter().map(|size| Size { copies: 1, ..size.clone() }).collect();
    let own_reads: Vec<(usize, String)> =
        draws.iter().enumerate().flat_map(|(k, list)| list.iter().map(move |draw| (k, draw.param.clone()))).collect();
    let (nominal, own) = probe(kit, corner, &models, &nominal_plan, &format!("{label}-nominal"), &[], &own_reads, runner)?;

    // SHIFTED COPIES
    let shifted_plan: Vec<Size> =
        sizes.iter().zip(&draws).map(|(size, list)| Size { copies: 2 * list.len() as u32, ..size.clone() }).collect();
    let mut settings = Vec::new();
    let mut first = Vec::new();
    let mut own = own.into_iter();
    for list in &draws {
        first.push(settings.len());
        for draw in list {
            let value = own.next().ok_or_else(|| anyhow!("the nominal die read back too few values"))?;
            for sign in [-1.0, 1.0] {
                settings.push(Setting { device: settings.len(), param: draw.param.clone(), value: value + sign * draw.sigma });
            }
        }
    }
    let reads: Vec<(usize, String)> = settings.iter().map(|setting| (setting.device, setting.param.clone())).collect();
    let (shifted, _) = probe(kit, corner, &models, &shifted_plan, &format!("{label}-shifted"), &settings, &reads, runner)?;

    // SLOPES
    let mut slopes = Vec::new();
    for (k, (size, list)) in sizes.iter().zip(&draws).enumerate() {
        let threshold = |die: &Die, plan: &[Size], device: usize, what: &str| {
            high_vd_threshold(die, plan, device, s_th).with_context(|| format!("{} {what}", size.label()))
        };
        let nominal_vth = threshold(&nominal, &nominal_plan, k, "on the nominal die")?;
        let mut found = Vec::new();
        for (j, draw) in list.iter().enumerate() {
            let (down, up) = (first[k] + 2 * j, first[k] + 2 * j + 1);
            let below = threshold(&shifted, &shifted_plan, down, &format!("with {} shifted down", draw.param))?;
            let above = threshold(&shifted, &shifted_plan, up, &format!("with {} shifted up", draw.param))?;
            let step = asked(settings[up].value) - asked(settings[down].value);
            found.push(DrawSlope { param: draw.param.clone(), sigma: draw.sigma, slope: (above - below) / step });
        }
        slopes.push(SizeSlopes {
            device: size.device.clone(),
            w: size.w,
            l: size.l,
            fingers: size.fingers,
            nominal: nominal_vth,
            draws: found,
        });
    }
    Ok(slopes)
}

/// The value that `alter` writes for a setting, as the deck prints it.
fn asked(value: f64) -> f64 {
    num(value).parse().unwrap_or(f64::NAN)
}

/// Vth_sl at high Vd of one placed device. A failure code is an error.
fn high_vd_threshold(die: &Die, plan: &[Size], device: usize, s_th: f64) -> Result<f64> {
    let curve = die.curves.get(device).ok_or_else(|| anyhow!("die {} holds no device {device}", die.index))?;
    let size = &plan[curve.place.size];
    let input = extract::Curve { vg: &die.vg, current: &curve.current[1], w: size.w, l: size.l, low_vd: false };
    let figures = extract::extract(&input, Settings { s_th, window: WINDOW })?;
    match figures.iter().find(|(definition, _)| *definition == Definition::Slope(s_th)) {
        Some((_, Ok(value))) => Ok(*value),
        Some((_, Err(failure))) => bail!("copy {}: Vth_sl({s_th}) at high Vd failed with {failure}", curve.place.copy),
        None => bail!("copy {}: no Vth_sl({s_th}) at high Vd", curve.place.copy),
    }
}

/// Every read-back against the value asked, each as the deck wrote it.
fn compare_reads(targets: &[String], settings: &[Setting], reads: &[(usize, String)], values: &[f64]) -> Result<()> {
    ensure!(values.len() == targets.len(), "{} values read back where {} were asked for", values.len(), targets.len());
    for setting in settings {
        let at = reads.iter().position(|(device, param)| *device == setting.device && *param == setting.param);
        let at = at.ok_or_else(|| anyhow!("device {} {} is set but not read back", setting.device, setting.param))?;
        let wanted = asked(setting.value);
        ensure!(
            (values[at] - wanted).abs() <= READ_AGREEMENT * wanted.abs(),
            "{} was set to {wanted:e} and read back as {:e}",
            targets[at],
            values[at]
        );
    }
    Ok(())
}

/// A die deck of the nominal section with the settings altered before the sweep and the listed
/// parameters read back after it, at Vg = 0 and the low Vd.
#[allow(clippy::too_many_arguments)]
fn probe(
    kit: &Kit,
    corner: &Corner,
    models: &(String, String),
    plan: &[Size],
    label: &str,
    settings: &[Setting],
    reads: &[(usize, String)],
    runner: &Runner,
) -> Result<(Die, Vec<f64>)> {
    let placed = die::placements(plan);
    let target = |device: usize, param: &str| format!("{}[{param}]", die::instance(kit, device, &plan[placed[device].size].device));
    let mut deck = die::die_deck(kit, corner, plan, 0, models)?;
    deck.label = label.to_string();
    let alters: String = settings.iter().map(|s| format!("alter {} = {}\n", target(s.device, &s.param), num(s.value))).collect();
    let targets: Vec<String> = reads.iter().map(|(device, param)| target(*device, param)).collect();
    die::add_probe(&mut deck, &alters, &targets)?;

    let output = runner.run(&deck).with_context(|| format!("probe deck {label}"))?;
    let die = Die::from_output(&output, plan, 0, die::seed(kit, 0), corner.vdd).with_context(|| format!("probe deck {label}"))?;
    let read = output.runs.first().ok_or_else(|| anyhow!("probe deck {label} read nothing back"))?;
    let values = (0..targets.len())
        .map(|k| read.get(&format!("setting_{k}")).copied().ok_or_else(|| anyhow!("probe deck {label} read back no value {k}")))
        .collect::<Result<Vec<f64>>>()?;
    compare_reads(&targets, settings, reads, &values).with_context(|| format!("probe deck {label}"))?;
    Ok((die, values))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::die::{Curve, Placed, STEP, VD_LOW};
    use crate::device::plan::Kind;

    fn slope(param: &str, sigma: f64, slope: f64) -> DrawSlope {
        DrawSlope { param: param.into(), sigma, slope }
    }

    fn sizes(device: &str, w: f64, l: f64, fingers: u32) -> SizeSlopes {
        SizeSlopes { device: device.into(), w, l, fingers, nominal: 0.4, draws: vec![slope("delvto", 0.01, -0.98)] }
    }

    #[test]
    fn predicted_sums_the_parts_in_quadrature() {
        // 12.0 and 5.0 mV parts, whatever their signs, make 13.0 mV
        let mut size = sizes("n", 1.0, 0.13, 1);
        size.draws = vec![slope("delvto", 0.0125, 0.96), slope("l", 2e-9, -2.5e6)];
        assert!((size.predicted() - 0.013).abs() < 1e-15, "{}", size.predicted());
        size.draws.reverse();
        assert!((size.predicted() - 0.013).abs() < 1e-15);
        size.draws.clear();
        assert_eq!(size.predicted(), 0.0);
    }

    #[test]
    fn find_takes_device_width_length_and_fingers() {
        let all = [sizes("n", 1.48, 0.13, 2), sizes("n", 1.48, 0.13, 1), sizes("p", 1.48, 0.13, 2)];
        assert_eq!(SizeSlopes::find(&all, "n", 1.48, 0.13, 1).unwrap(), &all[1]);
        assert_eq!(SizeSlopes::find(&all, "p", 1.48, 0.13, 2).unwrap(), &all[2]);
        for (device, w, l, fingers) in [("n", 1.49, 0.13, 2), ("n", 1.48, 0.14, 2), ("n", 1.48, 0.13, 3), ("x", 1.48, 0.13, 2)] {
            let message = SizeSlopes::find(&all, device, w, l, fingers).unwrap_err().to_string();
            assert!(message.contains(&format!("{device} W/L {w}/{l} um nf {fingers}")), "{message}");
        }
        let twice = [sizes("n", 1.48, 0.13, 2), sizes("n", 1.48, 0.13, 2)];
        assert!(SizeSlopes::find(&twice, "n", 1.48, 0.13, 2).unwrap_err().to_string().contains("twice"));
    }

    #[test]
    fn a_read_back_just_past_its_agreement_fails() {
        let settings = [Setting { device: 3, param: "delvto".into(), value: 0.0125 }];
        let reads = [(3, "delvto".to_string())];
        let targets = ["@m.x3.mn[delvto]".to_string()];
        compare_reads(&targets, &settings, &reads, &[0.0125 * (1.0 + 0.9e-7)]).unwrap();
        compare_reads(&targets, &settings, &reads, &[0.0125 * (1.0 - 0.9e-7)]).unwrap();
        for value in [0.0125 * (1.0 + 1.1e-7), 0.0125 * (1.0 - 1.1e-7), -0.0125] {
            let message = compare_reads(&targets, &settings, &reads, &[value]).unwrap_err().to_string();
            assert!(message.contains("@m.x3.mn[delvto] was set to 1.25e-2"), "{message}");
        }
        assert!(compare_reads(&targets, &settings, &[(2, "delvto".into())], &[0.0125]).unwrap_err().to_string().contains("not read back"));
        assert!(compare_reads(&targets, &settings, &reads, &[]).is_err());
    }

    fn die(currents: Vec<f64>) -> (Die, Vec<Size>) {
        let points = currents.len();
        let plan = vec![Size { device: "n".into(), pmos: false, w: 1.0, l: 0.15, fingers: 1, copies: 1, kind: Kind::Cell, cells: vec![] }];
        let curve = Curve { place: Placed { size: 0, copy: 0 }, current: [currents.clone(), currents] };
        let vg = (0..points).map(|k| k as f64 * STEP).collect();
        (Die { index: 0, seed: 1, vg, vd: [VD_LOW, 1.8], curves: vec![curve] }, plan)
    }

    #[test]
    fn a_failed_threshold_is_an_error() {
        // 1 decade per 80 mV below 0.4 V, flat above: S falls to 0.08 V/decade, then rises through 0.4
        let rising: Vec<f64> = (0..161).map(|k| 10f64.powf(-12.0 + (k as f64 * STEP).min(0.4) / 0.08)).collect();
        let (good, plan) = die(rising);
        let value = high_vd_threshold(&good, &plan, 0, 0.4).unwrap();
        assert!((0.39..0.42).contains(&value), "{value}");

        let (flat, plan) = die(vec![1e-9; 161]);
        let message = high_vd_threshold(&flat, &plan, 0, 0.4).unwrap_err().to_string();
        assert!(message.contains("copy 0") && message.contains("never-reaches-s-th"), "{message}");
        assert!(high_vd_threshold(&flat, &plan, 1, 0.4).is_err());
    }
}
